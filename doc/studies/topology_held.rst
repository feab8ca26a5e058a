Held-drain mirror inputs
------------------------

Candidate ``held`` (``doc/studies/topology/ccii_held.spice``) is the conveyor of "LADCC architecture", section "Conveyor", items 1 to 5 of "Topology", with the mirror inputs held by flipped voltage followers. The native follower XNAT and the PMOS follower XPFOL (in its own well on X) drive the drains nd and pd. Each drain is joined to the drain of its mirror input (XPIN, XNIN), and a common-gate device (XPCG, XNCG) runs from that node to the mirror's gate node (gp, gn), which a 30 uA copy of the reference loads. The common-gate device adjusts the mirror gate until the input absorbs the follower current plus the 30 uA, so nd and pd stay at a fixed distance from their rails. The 30 uA enters both outputs and cancels at Z. The error amplifier ``amp`` drives node A and holds its 3.46 pF pole capacitor on AO, so AI is the gate side of node A. The design runs at Vy = 0.8 V with kx = 8/3.

.. list-table:: Devices of ``ccii_core`` (fragments ``bias_tr`` and ``amp`` not listed)
   :header-rows: 1

   * - Instance
     - Device
     - W/L per finger (um)
     - Fingers
     - Function
   * - XNAT
     - nfet_03v3_nvt
     - 5/0.5
     - 8
     - X-stage native follower, gate AI, drain nd
   * - XPFOL
     - pfet_01v8_lvt
     - 5/0.35
     - 32
     - X-stage PMOS follower, well on X, gate b, drain pd
   * - XPIN, XPOUT
     - pfet_01v8_lvt
     - 10/0.7
     - 24 each
     - top mirror, 240/0.7 um
   * - XPCG
     - pfet_01v8_lvt
     - 10/0.7
     - 12
     - common-gate device from nd to gp, gate vcp
   * - XNIN, XNOUT
     - nfet_01v8_lvt
     - 10/0.7
     - 8 each
     - bottom mirror, 80/0.7 um
   * - XNCG
     - nfet_01v8_lvt
     - 5/0.7
     - 3
     - common-gate device from pd to gn, gate vcn
   * - XPMR, XRTOP, XRBOT, XPCR
     - pfet_01v8_lvt 10/0.7 (2), res_xhigh_po_1p41 of 24 and 16 um, pfet_01v8_lvt 10/0.7 (1)
     -
     -
     - replica for vcp
   * - XNMR, XNCR
     - nfet_01v8_lvt
     - 10/0.7
     - 2, 20
     - replica for vcn
   * - XNREP
     - nfet_03v3_nvt
     - 5/0.5
     - 3
     - battery native replica, 3/8 of XNAT
   * - XPREP
     - pfet_01v8_lvt
     - 5/0.35
     - 12
     - battery PMOS replica, 3/8 of XPFOL, well on its source m
   * - XPRIN, XPRCG
     - pfet_01v8_lvt
     - 10/0.7
     - 9, 4
     - held-drain loop of XNREP, 3/8 of XPIN, XPCG at the density of XPCG
   * - XNBIN, XNBCG
     - nfet_01v8_lvt
     - 10/0.5, 5/0.7
     - 20, 1
     - holder of the XPREP drain bd, XNBCG at the density of XNCG
   * - XNSF
     - nfet_01v8_lvt
     - 10/0.5
     - 12
     - follower from q to node b
   * - XCQ
     - cap_mim_m3_1
     - 20 by 20
     - 1
     - compensation of the battery loop at q
   * - XNDIODE, XPDIODE
     - nfet_01v8_lvt 10/0.5, pfet_01v8_lvt 10/1
     -
     - 16, 4
     - bias diodes on IBN2 (net nb) and on the PMOS line pb

Bias
~~~~

IBN1 feeds the amplifier. IBN2 enters XNDIODE, and every other current is a copy of it in units of IB/16 (2.5 uA at tt) on nfet_01v8_lvt 10/0.5 fingers or, through XNFEED and XPDIODE, on pfet_01v8_lvt 10/1 fingers.

.. list-table:: Bias copies
   :header-rows: 1

   * - Instance
     - Units
     - Load
   * - XNLOADP
     - 12 (0.75 IB)
     - gp, the current of XPCG
   * - XPLOADN
     - 12 (0.75 IB)
     - gn, the current of XNCG
   * - XNLOADR
     - 4 (IB/4)
     - gr, the current of XPRCG
   * - XNBIN
     - 20 (1.25 IB)
     - bd, the battery current IB plus the current of XNBCG
   * - XPLOADQ
     - 4 (IB/4)
     - q, the current of XNBCG
   * - XNSINK
     - 16 (IB)
     - node b, the current of XNSF
   * - XNLOADM, XNLOADV, XPLOADV
     - 10, 1, 4
     - the two replicas that set vcp and vcn
   * - XNFEED
     - 4
     - XPDIODE

Battery and replicas
~~~~~~~~~~~~~~~~~~~~

The battery is a copy of the X stage at 3/8 of its width. XNREP has its gate on AI and its source on m, and XPREP has its source and well on m and its gate on b. The drain of XNREP is held by XPRIN and XPRCG, whose gate is vcp, so it sits where nd sits. The drain of XPREP (bd) is held by XNBCG, whose gate is vcn and whose density is that of XNCG, so bd sits where pd sits. XNBIN sinks a fixed 1.25 IB and XPLOADQ feeds 0.25 IB into q, so XPREP carries exactly IB. The loop closes from q to b through the follower XNSF. A direct connection of XNBCG to b cannot serve, because b sits above bd at the fs corners (0.70 V at fs 85 C against 0.35 V) and below it at sf -40 C (0.15 V against 0.38 V). XCQ is placed at q to keep the unity-gain frequency of this loop below the pole of node b. The loop was not run on its own, so its stability is seen only through the peaking and phase-margin figures below.

The held Vds of the top mirror is set by vcp. XPMR is a diode at about the mirror's density, and the divider XRTOP and XRBOT places r1 at 0.6 of its \|Vgs\| below VDD. XPCR, at the density of XPCG, drops from r1 to vcp, so XPCG places nd 0.6 \|Vgs\| of the replica (plus the divider's load) below VDD. The held Vds therefore falls with the mirror's \|Vgs\| at the hot fast corners. Both resistors scale with ``rtc``, and only their ratio sets the share. The bottom held Vds is Vgs of XNMR minus the difference between XNCG and XNCR, which runs at a twentieth of its density.

.. list-table:: Held voltages at Z = 0.75 V, kit resistor model
   :header-rows: 1

   * - Corner
     - VDD - nd (V)
     - pd (V)
     - \|Vgs\| of XPIN (mV)
     - node b (V)
   * - tt
     - 0.374
     - 0.346
     - 550
     - 0.44
   * - sf -40 C
     - 0.491
     - 0.373
     - 803
     - 0.15
   * - ff 85 C
     - 0.275
     - 0.279
     - 377
     - 0.65
   * - fs 85 C
     - 0.240
     - 0.330
     - 321
     - 0.70

Results
~~~~~~~

Every figure below was made on the schematic at the nine corners, with the kit resistor model (rtc = 1) and again with the body coefficient emulated (rtc from ``python -m ladcc.studies.tempco factors signoff/ladcc.limits.toml``). The benches were scratch decks of the candidate's own and not the study's framework benches, so these tables must be regenerated with the framework before the candidate is judged. Their configurations follow the bench table of "LADCC architecture", section "Benches" (Y at 0.8 V, Z into 1 kOhm to 0.75 V, 0.5 pF added for the transimpedance, the loop gain T = H/(1 - H) from Vx/Vy with X open, the supply read 10 us after the end of a 0.1 us and a 100 us ramp).

.. list-table:: Kit resistor model
   :header-rows: 1

   * - Corner
     - least margin, other than XPCG and XPRCG (mV)
     - ix_ratio
     - Iz/Ix at 100 kHz
     - bandwidth (MHz)
     - peaking (dB)
     - \|Vx/Ix\| at 1 MHz (Ohm)
     - tia bandwidth (MHz)
     - supply (mA)
     - chord gain at -0.5, -0.25, 0.25, 0.5 mA
     - swing \|Vx/Ix\| (Ohm)
     - phase margin (deg)
   * - tt
     - 103 (XNCG)
     - 0.992
     - 1.003
     - 358
     - 0.014
     - 43.8
     - 223
     - 0.675
     - 0.902, 0.971, 0.998, 0.954
     - 42.5
     - 68.3
   * - ss -40 C
     - 108 (XNCG)
     - 1.045
     - 0.983
     - 477
     - 0.010
     - 39.3
     - 253
     - 0.625
     - 0.887, 0.945, 0.981, 0.941
     - 38.4
     - 71.7
   * - ss 85 C
     - 109 (XNCG)
     - 0.983
     - 1.022
     - 291
     - 0.013
     - 82.9
     - 202
     - 0.561
     - 0.912, 0.990, 1.012, 0.963
     - 71.0
     - 70.5
   * - ff -40 C
     - 100 (XNCG)
     - 1.006
     - 0.974
     - 476
     - 0.013
     - 20.2
     - 249
     - 0.838
     - 0.885, 0.944, 0.976, 0.939
     - 22.0
     - 66.4
   * - ff 85 C
     - 99 (XNCG)
     - 0.960
     - 1.027
     - 278
     - 0.012
     - 44.3
     - 186
     - 0.740
     - 0.922, 1.010, 1.018, 0.970
     - 42.4
     - 65.8
   * - sf -40 C
     - 95 (XNLOADV)
     - 1.025
     - 0.980
     - 500
     - 0.007
     - 31.1
     - 257
     - 0.653
     - 0.881, 0.938, 0.982, 0.943
     - 30.5
     - 70.6
   * - sf 85 C
     - 106 (XNCG)
     - 0.966
     - 1.024
     - 305
     - 0.008
     - 68.8
     - 209
     - 0.574
     - 0.910, 0.986, 1.021, 0.974
     - 58.3
     - 69.5
   * - fs -40 C
     - 103 (XNCG)
     - 1.028
     - 0.982
     - 427
     - 0.016
     - 26.8
     - 239
     - 0.780
     - 0.892, 0.954, 0.979, 0.939
     - 29.8
     - 67.5
   * - fs 85 C
     - 68 (XPLOADQ)
     - 0.987
     - 1.034
     - 240
     - 0.006
     - 56.8
     - 166
     - 0.713
     - 0.930, 1.027, 1.016, 0.965
     - 54.5
     - 67.2

.. list-table:: Body coefficient emulated
   :header-rows: 1

   * - Corner (rtc)
     - least margin, other than XPCG and XPRCG (mV)
     - ix_ratio
     - Iz/Ix at 100 kHz
     - bandwidth (MHz)
     - peaking (dB)
     - \|Vx/Ix\| at 1 MHz (Ohm)
     - tia bandwidth (MHz)
     - supply (mA)
     - chord gain at -0.5, -0.25, 0.25, 0.5 mA
     - swing \|Vx/Ix\| (Ohm)
     - phase margin (deg)
   * - tt (0.995)
     - 103 (XNCG)
     - 0.992
     - 1.002
     - 359
     - 0.014
     - 43.4
     - 223
     - 0.678
     - 0.902, 0.971, 0.997, 0.953
     - 42.2
     - 68.3
   * - ss -40 C (1.182)
     - 108 (XNCG)
     - 1.047
     - 0.998
     - 431
     - 0.011
     - 52.2
     - 243
     - 0.528
     - 0.893, 0.954, 0.989, 0.945
     - 46.9
     - 72.6
   * - ss 85 C (0.853)
     - 108 (XNCG)
     - 0.983
     - 1.009
     - 321
     - 0.012
     - 62.9
     - 213
     - 0.663
     - 0.906, 0.981, 1.005, 0.958
     - 58.2
     - 69.8
   * - ff -40 C (1.162)
     - 100 (XNCG)
     - 1.007
     - 0.989
     - 443
     - 0.014
     - 25.8
     - 243
     - 0.720
     - 0.892, 0.955, 0.986, 0.944
     - 27.0
     - 66.9
   * - ff 85 C (0.871)
     - 98 (XNCG)
     - 0.960
     - 1.015
     - 299
     - 0.011
     - 35.1
     - 193
     - 0.854
     - 0.913, 0.999, 1.010, 0.966
     - 35.1
     - 65.4
   * - sf -40 C (1.172)
     - 105 (XNCG)
     - 1.027
     - 0.994
     - 453
     - 0.008
     - 41.0
     - 248
     - 0.555
     - 0.887, 0.947, 0.991, 0.948
     - 37.0
     - 71.4
   * - sf 85 C (0.862)
     - 105 (XNCG)
     - 0.967
     - 1.012
     - 335
     - 0.007
     - 52.9
     - 219
     - 0.671
     - 0.904, 0.977, 1.013, 0.969
     - 48.3
     - 68.9
   * - fs -40 C (1.172)
     - 103 (XNCG)
     - 1.028
     - 0.996
     - 397
     - 0.017
     - 34.7
     - 232
     - 0.666
     - 0.900, 0.965, 0.988, 0.943
     - 36.8
     - 68.0
   * - fs 85 C (0.862)
     - 69 (XPLOADQ)
     - 0.986
     - 1.022
     - 258
     - 0.006
     - 44.4
     - 173
     - 0.829
     - 0.918, 1.014, 1.009, 0.961
     - 44.6
     - 66.7

The margins were taken with Z held at 0.5, 0.75 and 1.0 V and cover every saturated device of the conveyor, ``bias_tr`` (start-up devices excluded) and ``amp``. The supply current is the largest of the three. The start-up ratio lies within 0.998 to 1.007 after the 0.1 us ramp and at 1.000 after the 100 us ramp at every corner with both resistor models.

Misses
~~~~~~

* XPCG and its replica XPRCG are in triode at ff 85 C and fs 85 C, by 40 and 76 mV with the kit model (42 and 78 mV emulated), while XPIN keeps 114 and 72 mV. At fs 85 C the mirror's \|Vgs\| is 321 mV and the held Vds 240 mV, which leaves XPCG 81 mV of Vds against a Vdsat of 157 mV. The two margins add up to about -4 mV there whatever the split, because XPIN's Vdsat is 168 mV. The split favours XPIN: with the held Vds at 0.45 of the replica's \|Vgs\| (203 mV at fs 85 C), XPCG lost only 16 mV but XPIN kept 30 mV, and the top mirror over-copied to Iz/Ix of 1.076 (fs 85 C) and 1.063 (ff 85 C). This is the case of R3-2 in "Design review of the architecture", section "Second round", shown with the top mirror close to diode-connected.
* The chord gain at -0.5 mA is 0.881 to 0.930. At tt the top output carries 155.0 uA at rest against 134.9 uA in its input (744 mV of Vds against 373 mV), and at -0.5 mA it carries 524.8 uA against 551.6 uA (293 mV against 382 mV). The two copy errors, 20.0 and 26.8 uA, take 0.094 off the chord over 0.5 mA.
* The chord gain at +0.5 mA is 0.939 to 0.948 at the four cold corners, and at -0.25 mA 0.938 to 0.945 at sf, ff and ss -40 C. At ss -40 C the bottom output carries 139.0 uA at rest against 129.0 uA (755 mV against 423 mV), and at +0.5 mA 517.1 uA against 534.2 uA (284 mV against 425 mV). The bottom held Vds is highest at the cold corners (0.42 to 0.44 V), so both copy errors grow there.
* At fs 85 C the transimpedance bandwidth (166 MHz) and the current bandwidth (240 MHz) are the lowest, and \|Vx/Ix\| is largest at ss 85 C with the kit model (82.9 Ohm).

Attempts
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - bottom replica XNMR 6/0.7 um and XNCR 100 um
     - XNCG had 1 to 36 mV of margin (pd at 0.37 to 0.51 V), so XNMR was widened to 20 um and XNCR to 200 um (pd 0.26 to 0.44 V, margin 99 mV or more)
   * - divider at 0.45 of \|Vgs\|, top mirror 240/0.7 um
     - XPCG -16 mV and XPIN 30 mV at fs 85 C, Iz/Ix 1.076 (fs 85 C) and 1.063 (ff 85 C), bandwidth 192 to 487 MHz
   * - same with the top mirror 160/1.0 um
     - XPCG 55 mV and XPIN 14 mV at fs 85 C, Iz/Ix 1.084 and bandwidth 134 MHz at fs 85 C
   * - divider at 0.6 of \|Vgs\|, top mirror 240/0.7 um (kept)
     - the tables above
