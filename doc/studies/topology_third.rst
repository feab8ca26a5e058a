Candidate 3: held-drain mirrors without the hold current
---------------------------------------------------------

``doc/studies/topology/ccii_third.spice`` keeps the X stage, the floating battery and the flipped-voltage-follower inputs of the held-drain plan ("LADCC architecture", section "Conveyor", items 1 to 4 of "Topology"). It changes the mirrors in two ways. The 30 uA that loads each common-gate device is supplied again at the held node by a copy of its own (XPFILL, XNDRAIN), so each mirror input carries only its follower current plus a residue of one bias unit. The top mirror is also 1 um long, and the bottom mirror 0.8 um long. The design ratio kx is 2.5, and Vy is 0.9 V. The dominant-pole capacitor is the amplifier's own at AO, and AI is the gate side of node A.

Circuit
~~~~~~~

The reference ``bias_tr`` feeds IBN1 into the amplifier and IBN2 into XNDIODE. XNDIODE and its NMOS copies, and XPDIODE (fed by XNFEED) and its PMOS copies, share one unit of 10/1 um, which carries IB/8 (about 5 uA at tt). Every bias current of the conveyor is a whole number of these units.

The native follower XNAT and the PMOS follower XPFOL (in its own well on X) meet at X. XNAT's drain dn is the input of the top mirror. XCGP runs from dn to the mirror gate gp, which XPSINK loads with six units, and its gate vcp comes from the replica diode XCGPREP, whose source sits one drop of XRTOP below VDD. dn is therefore held at VDD - V_h, where V_h is six units times XRTOP (0.23 to 0.30 V). XPFILL returns five units into dn. The bottom mirror is the same turned over, with XCGN, XNSOURCE, XNDRAIN, XCGNREP and XRBOT, and holds dp 0.23 to 0.31 V above VSS.

The battery carries IB (eight units, XBSINK) from node A down to node b through the native replica XNREP and the PMOS diode XPREP (in its own well on mid). XNREP's drain dnr is held at the same voltage as dn by a copy of the top input (XMPREP, XCGPR, XPRSINK, XPRFILL).

.. list-table:: Devices of ccii_third (bias_tr and amp as in their own studies)
   :header-rows: 1

   * - Instance
     - Device
     - W/L (um) x m
     - Current at tt
     - Function
   * - XNAT
     - nfet_03v3_nvt
     - 5/0.5 x 8
     - kx IB
     - X-stage native follower, gate on node A
   * - XPFOL
     - pfet_01v8_lvt
     - 5/0.5 x 30
     - kx IB
     - X-stage PMOS follower, gate on b, well on X
   * - XNREP, XPREP
     - nfet_03v3_nvt, pfet_01v8_lvt
     - 4/0.5 x 4, 5/0.5 x 12
     - IB
     - battery, 1/kx of the followers
   * - XBSINK
     - nfet_01v8_lvt
     - 10/1 x 8
     - IB
     - battery sink on b
   * - XMPIN, XMPOUT
     - pfet_01v8_lvt
     - 10/1 x 24
     - kx IB + IB/8
     - top mirror
   * - XMNIN, XMNOUT
     - nfet_01v8_lvt
     - 10/0.8 x 12
     - kx IB + IB/8
     - bottom mirror
   * - XCGP, XCGPREP, XCGPR
     - pfet_01v8_lvt
     - 10/0.35 x 12
     - 6 IB/8
     - top common-gate device and its replicas, wells on their sources
   * - XCGN, XCGNREP
     - nfet_01v8_lvt
     - 10/0.5 x 4
     - 6 IB/8
     - bottom common-gate device and its replica
   * - XPSINK, XVCPSINK, XPRSINK
     - nfet_01v8_lvt
     - 10/1 x 6
     - 6 IB/8
     - loads of the top common-gate devices
   * - XNSOURCE, XVCNSOURCE
     - pfet_01v8_lvt
     - 10/1 x 6
     - 6 IB/8
     - loads of the bottom common-gate devices
   * - XPFILL, XPRFILL, XNDRAIN
     - pfet_01v8_lvt, nfet_01v8_lvt
     - 10/1 x 5
     - 5 IB/8
     - return of the hold current at dn, dnr and dp
   * - XMPREP
     - pfet_01v8_lvt
     - 10/1 x 8
     - IB + IB/8
     - input of the battery's top replica
   * - XNDIODE, XNFEED, XPDIODE
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 10/1 x 8
     - IB
     - bias lines
   * - XRTOP, XRBOT
     - res_xhigh_po_2p85
     - 2.85/11.3
     - 6 IB/8
     - held drop V_h, length scaled by rtc

Why it reaches the -0.5 mA end
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Ix = -0.5 mA the top mirror output carries about 0.6 mA at 0.25 V of Vds, where its input at V_h copies it nearly exactly. The chord gain then loses whatever the top mirror over-copies at rest, where its output sits at 0.75 V. That loss is (r_rest - 1) times the quiescent mirror current, less the matching over-copy of the bottom mirror, which leaves Z at the same time. A single pfet_01v8_lvt at fixed Vgs was swept at the worst corners to find r_rest = Id(0.75 V)/Id(0.3 V):

.. list-table:: Over-copy at rest of one pfet_01v8_lvt, Id(0.75 V)/Id(0.3 V)
   :header-rows: 1

   * - L (um), density at 0.3 V
     - tt
     - ss -40 C
     - sf -40 C
     - fs 85 C
   * - 0.7, 0.9 uA/um
     - 1.171
     - 1.195
     - 1.206
     - 1.155
   * - 1.0, 0.3 uA/um
     - 1.110
     - 1.128
     - 1.133
     - 1.097
   * - 1.0, 0.9 uA/um
     - 1.091
     - 1.097
     - 1.100
     - 1.094
   * - 1.5, 0.9 uA/um
     - 1.065
     - 1.062
     - 1.063
     - 1.082

The plan's best point lost 41 to 55 uA, about 25 % of 180 uA of follower current plus the 30 uA hold current. At fs 85 C the 1 um mirror at its rest density of about 0.56 uA/um over-copies by about 10 %, and without the hold current it carries 134 uA at rest, so the loss falls to about 13 uA before the bottom mirror takes back part of it. That is 3 % of 0.5 mA, against about 10 % in the plan. The figure that moves with L is the bandwidth, because the mirror gate pole scales as 1/(W L) at fixed current. For that reason the mirror is not made longer than 1 um, and its width is kept at 240 um, which holds it near 2.5 uA/um at the -0.5 mA end.

An input that tracks Z at rest was ruled out on a closed-form estimate. With Z at 0.75 V it would put the mirror input's drain at 0.75 V, below X, so the native follower could not conduct. A flipped-voltage-follower X stage fixes the input's Vds at VDD - X, which moves the same error to the -0.5 mA end. Output cascodes do not fit in the 0.25 V left at either end.

Results
~~~~~~~

``make studies-topology`` runs this candidate on the study's benches at the nine corners with both resistor models (Vy = 0.9 V, kx = 2.5), and its tables are in the generated file at the end of this document, under ``third``. The two summary tables there give the worst value of every figure with its corner. Peaking stays under 0.001 dB, the start-up ratio within 0.997 to 1.002 at both ramps, and the phase margin of the offset loop at 69.9 degrees or more. The least margin is the same with Z at 0.5, 0.75 and 1.0 V, because it is never on an output device.

Misses
~~~~~~

* Chord gain at -0.5 mA. The least chord gain is 0.937 (0.934) at fs 85 C, 0.947 (0.950) at fs -40 C, and 0.955 to 0.986 elsewhere, against 0.898 to 0.912 for the plan's best point. At fs 85 C the top mirror (PMOS fast) still over-copies at rest. The small-signal Iz/Ix at -0.5 mA is 0.556 to 0.715, as the plan expected.
* Greatest chord gain and Iz/Ix at 100 kHz. At sf 85 C the chord gain reaches 1.070 (1.067) and Iz/Ix at 100 kHz 1.063 (1.059). With the emulated resistor Iz/Ix at 100 kHz is also 1.058 at sf -40 C, and the chord gain reaches 1.051 at ss 85 C and 1.052 at ff 85 C with the kit's resistor. The bottom mirror is held at 0.23 V at sf 85 C against 0.75 V at its output, and in weak inversion its small-signal gain is the ratio of output to input current, so its over-copy at rest raises Iz/Ix above one.
* Bandwidth. 171 to 180 MHz at the four hot corners with the kit's resistor (178 to 194 MHz with the emulated one), below the 190 MHz schematic target but above the 150 MHz row. The 1 um top mirror sets the pole. With 0.9/24 um the bandwidth was 187 to 308 MHz, but the least chord gain fell to 0.931.
* Margin of the top common-gate device at fs 85 C (-23 mV, -14 mV emulated). XCGP has 93 mV of Vds against 117 mV of Vdsat, because the mirror's \|Vgs\| is only 0.370 V there with 0.276 V held across the input. This is finding R3-2 of "Design review of the architecture", which a fixed held drop cannot remove. The replica diode XCGPREP is at 42 mV (47 mV emulated) at ff 85 C and -10 mV at fs 85 C for the same reason, because the kit reports a Vdsat above its Vgs in weak inversion.
* X resistance over the swing at sf -40 C. It is 106 Ohm (113 Ohm emulated) at +0.5 mA, where node b falls toward the sink and the loop gain drops. Node b sits at 0.155 V at rest there, with 100 mV of margin on XBSINK.

What was tried
~~~~~~~~~~~~~~

The sizing runs below were made on decks kept outside the project, before the study's benches existed, and ``make studies`` does not reproduce them. Run 4 is the point that the study's benches run.

.. list-table:: Sizing runs at the nine corners, kit resistor model
   :header-rows: 1

   * - Run
     - Change
     - Chord gain, least
     - Iz/Ix 100 kHz
     - Bandwidth (MHz)
     - Other result
   * - 1
     - top mirror 10/1 x 32, bottom 10/1 x 16, common-gate devices x 4 and x 2, Vy = 0.8 V
     - 0.946 to 0.990
     - 1.018 to 1.061
     - 137 to 219
     - loop railed at +0.5 mA at ss -40 C and sf -40 C (214 and 318 Ohm), XBSINK at 8 mV at sf -40 C, XCGP at -91 mV at fs 85 C
   * - 2
     - top mirror 10/0.9 x 24, bottom 10/0.8 x 12, common-gate devices x 12 and x 4, Vy = 0.9 V
     - 0.931 to 0.978
     - 1.016 to 1.064
     - 187 to 308
     - XCGP at -39 mV at fs 85 C, XMPREP at 27 mV at ff 85 C
   * - 3
     - top mirror 10/1 x 24, XMPREP x 8
     - 0.935 to 0.983
     - 1.014 to 1.060
     - 172 to 280
     - with the emulated resistor at fs 85 C the operating point settled with ht near 36 V (the 1.41 um bars), and the start-up ratio read 0.018
   * - 4
     - held-drop bars 2.85/11.3 um
     - 0.937 to 0.986
     - 1.016 to 1.063
     - 171 to 279
     - the point above, start-up 0.998 to 1.002
