Candidate 3: held-drain mirrors without the hold current
---------------------------------------------------------

``doc/studies/topology/ccii_third.spice`` keeps the X stage, the floating battery and the flipped-voltage-follower inputs of the held-drain plan ("LADCC architecture", section "Conveyor", items 1 to 4 of "Topology"). It changes the mirrors in two ways. The 30 uA that loads each common-gate device is supplied again at the held node by a copy of its own (XPFILL, XNDRAIN), so each mirror input carries only its follower current plus a residue of one bias unit. The top mirror is also 1 um long, and the bottom mirror 0.8 um long. The design ratio kx is 2.5, and Vy is 0.9 V. The dominant-pole capacitor is the amplifier's own at AO, and AI is the gate side of node A.

Circuit
~~~~~~~

The reference ``bias_tr`` feeds IBN1 into the amplifier and IBN2 into XNDIODE. XNDIODE and its NMOS copies, and XPDIODE (fed by XNFEED) and its PMOS copies, share one unit of 10/1 um, which carries IB/8 (5 uA at 40 uA of IB). Every bias current of the conveyor is a whole number of these units.

The native follower XNAT and the PMOS follower XPFOL (in its own well on X) meet at X. XNAT's drain dn is the input of the top mirror. XCGP runs from dn to the mirror gate gp, which XPSINK loads with six units, and its gate vcp comes from the replica diode XCGPREP, whose source sits one drop of XRTOP below VDD. dn is therefore held at VDD - V_h, where V_h is six units times XRTOP (0.23 to 0.30 V over the nine corners). XPFILL returns five units into dn. The bottom mirror is the same turned over, with XCGN, XNSOURCE, XNDRAIN, XCGNREP and XRBOT, and holds dp 0.23 to 0.30 V above VSS.

The battery carries IB (eight units, XBSINK) from node A down to node b through the native replica XNREP and the PMOS diode XPREP (in its own well on mid). XNREP's drain dnr is held at the same voltage as dn by a copy of the top input (XMPREP, XCGPR, XPRSINK, XPRFILL).

The held voltages and the mirror devices come from the bench ``third_detail``, which leaves X open and Z into 1 kOhm to 0.75 V, then pulls 0.5 mA out of X. ``dn_drop_v`` is VDD - dn and ``dp_v`` the held Vds of the bottom input.

.. include:: topology_tables.rst
   :start-after: .. begin third-nodes
   :end-before: .. end third-nodes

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

The chord gain at -0.5 mA loses the change of the top mirror's copy error between rest and the end of the swing. At rest the output sits at 0.75 V of Vds against the input's held V_h, so it over-copies. At -0.5 mA both sit at 0.25 to 0.32 V, and the output carries a little less than the input, most at the fs corners, where the input's Vds is the higher of the two. The bottom mirror still conducts at -0.5 mA and keeps about the over-copy it has at rest, so its share of the loss is small (``chord_loss_bottom``, -0.002 to -0.009).

The over-copy at rest was read on one pfet_01v8_lvt 10 um wide (cell ``pfet_row``, bench ``overcopy``). The bench finds the Vgs that gives the row's density at 0.3 V of Vds and reads r_rest = Id(0.75 V)/Id(0.3 V) at that Vgs.

.. include:: topology_tables.rst
   :start-after: .. begin third-overcopy
   :end-before: .. end third-overcopy

A longer mirror lowers r_rest at every corner, least at fs 85 C. A lower density raises it, except at fs 85 C, where it changes little. The top mirror of candidate ``held`` is 0.7 um long and also carries the 30 uA hold current, and it takes 0.066 to 0.113 off the chord gain at -0.5 mA. Here the 1 um mirror runs at 0.39 to 0.57 uA/um at rest and over-copies by 10 to 14 %, and without the hold current that is 12 to 16 uA. The top mirror then takes 0.020 to 0.064 off the chord gain, the most at fs 85 C, where the input's held drop rises to 316 mV at -0.5 mA against 286 mV at the output, so the output carries 520.6 uA against 538.4 uA in its input there. A longer mirror also costs bandwidth, because the mirror gate pole scales as 1/(W L) at fixed current. For that reason the mirror is not made longer than 1 um, and its width is kept at 240 um, which holds it at 2.2 to 2.3 uA/um at the -0.5 mA end.

.. include:: topology_tables.rst
   :start-after: .. begin third-top_mirror
   :end-before: .. end third-top_mirror

.. include:: topology_tables.rst
   :start-after: .. begin third-bottom_mirror
   :end-before: .. end third-bottom_mirror

An input that tracks Z at rest was ruled out on a closed-form estimate. With Z at 0.75 V it would put the mirror input's drain at 0.75 V, below X, so the native follower could not conduct. A flipped-voltage-follower X stage fixes the input's Vds at VDD - X, which moves the same error to the -0.5 mA end. Output cascodes do not fit in the 0.26 to 0.29 V that the top output keeps at -0.5 mA.

Results
~~~~~~~

``make studies-topology`` runs this candidate on the study's benches at the nine corners with both resistor models (Vy = 0.9 V, kx = 2.5), and its tables are in the generated file at the end of this document, under ``third``. The two summary tables there give the worst value of every figure with its corner. Peaking stays under 0.001 dB, the start-up ratio within 0.998 to 1.002 at both ramps, and the phase margin of the offset loop at 69.9 degrees or more. The least margin is the same with Z at 0.5, 0.75 and 1.0 V, because it is never on an output device.

Misses
~~~~~~

* Chord gain at -0.5 mA. The least chord gain is 0.937 (0.934) at fs 85 C, 0.947 (0.950) at fs -40 C, and 0.955 to 0.986 elsewhere with the kit model, against 0.881 for candidate ``held``. At fs 85 C the top mirror (PMOS fast) still over-copies at rest and under-copies at -0.5 mA. The small-signal Iz/Ix at -0.5 mA is 0.556 to 0.715 with the kit model, as the plan expected.
* Greatest chord gain and Iz/Ix at 100 kHz. At sf 85 C the chord gain reaches 1.070 (1.067) and Iz/Ix at 100 kHz 1.063 (1.059). With the emulated resistor Iz/Ix at 100 kHz is also 1.058 at sf -40 C, and the chord gain reaches 1.051 at ss 85 C and 1.052 at ff 85 C with the kit's resistor. The bottom mirror is held at 0.23 V at sf 85 C against 0.75 V at its output, and in weak inversion its small-signal gain is the ratio of output to input current, so its over-copy at rest raises Iz/Ix above one.
* Bandwidth. 171 to 180 MHz at the four hot corners with the kit's resistor (178 to 194 MHz with the emulated one), below the 190 MHz schematic target but above the 150 MHz row. The 1 um top mirror sets the pole. A 0.9 um mirror gave more bandwidth but a lower least chord gain (run 2 below).
* Margin of the top common-gate device at fs 85 C (-23 mV, -14 mV emulated). XCGP has 93 mV of Vds against 117 mV of Vdsat, because the mirror's \|Vgs\| is only 0.370 V there with 0.276 V held across the input. This is finding R3-2 of "Design review of the architecture", which a fixed held drop cannot remove. The replica diode XCGPREP is at 42 mV (47 mV emulated) at ff 85 C and -10 mV at fs 85 C for the same reason, because the kit reports a Vdsat above its Vgs in weak inversion.

.. include:: topology_tables.rst
   :start-after: .. begin third-hot
   :end-before: .. end third-hot

.. include:: topology_tables.rst
   :start-after: .. begin third-common_gate
   :end-before: .. end third-common_gate
* X resistance over the swing at sf -40 C. It is 106 Ohm (113 Ohm emulated) at +0.5 mA, where node b falls toward the sink and the loop gain drops. Node b sits at 0.155 V at rest there, with 100 mV of margin on XBSINK.

What was tried
~~~~~~~~~~~~~~

The sizing runs below were made on decks kept outside the project, before the study's benches existed, and ``make studies`` does not reproduce them, so the table records only what each change did. Run 4 is the point that the study's benches run.

.. list-table:: Sizing runs at the nine corners, kit resistor model
   :header-rows: 1

   * - Run
     - Change
     - Result
   * - 1
     - top mirror 10/1 x 32, bottom 10/1 x 16, common-gate devices x 4 and x 2, Vy = 0.8 V
     - The loop railed at +0.5 mA at ss -40 C and sf -40 C, and \|Vx/Ix\| over the swing rose far above its row there. XBSINK was close to triode at sf -40 C, and XCGP was deeper in triode at fs 85 C than in run 4. The least bandwidth was below its row.
   * - 2
     - top mirror 10/0.9 x 24, bottom 10/0.8 x 12, common-gate devices x 12 and x 4, Vy = 0.9 V
     - The bandwidth rose above its row at every corner, but the least chord gain fell below that of run 4. XCGP stayed in triode at fs 85 C, and XMPREP missed the margin row at ff 85 C.
   * - 3
     - top mirror 10/1 x 24, XMPREP x 8
     - The least chord gain rose, and the bandwidth fell back to about that of run 4. With the emulated resistor at fs 85 C the 1.41 um bars let the operating point settle with ht far above the supply, and the start-up ratio collapsed.
   * - 4
     - held-drop bars 2.85/11.3 um
     - the point above, whose figures are in the generated tables
