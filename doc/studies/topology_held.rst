Candidate 2: held-drain mirror inputs
-------------------------------------

Candidate ``held`` (``doc/studies/topology/ccii_held.spice``) is the conveyor of "LADCC architecture", section "Conveyor", items 1 to 5 of "Topology", with the mirror inputs held by flipped voltage followers. The native follower XNAT and the PMOS follower XPFOL (in its own well on X) drive the drains nd and pd. Each drain is joined to the drain of its mirror input (XPIN, XNIN), and a common-gate device (XPCG, XNCG) runs from that node to the mirror's gate node (gp, gn), which a 30 uA copy of the reference loads. The common-gate device adjusts the mirror gate until the input absorbs the follower current plus the 30 uA, so nd and pd stay at a fixed distance from their rails. The 30 uA enters both outputs and cancels at Z. The error amplifier ``amp`` drives node A and holds its 3.46 pF pole capacitor on AO, so AI is the gate side of node A. The design runs at Vy = 0.8 V with kx = 8/3.

The signal path, with the bias copies, the replicas and the battery left out::

   VDD ---+----------------------------+
          |                            |
        XPIN (gate gp)               XPOUT (gate gp)
          |                            |
         nd ---- XPCG ---- gp          |
          |    (gate vcp)   |          |
          |               XNLOADP      |
          |               to VSS       |
        XNAT (gate A)                  |
          |                            |
          X = port X                   Z = port Z
          |                            |
        XPFOL (gate b, well on X)      |
          |                            |
         pd ---- XNCG ---- gn          |
          |    (gate vcn)   |          |
          |               XPLOADN      |
          |               to VDD       |
        XNIN (gate gn)               XNOUT (gate gn)
          |                            |
   VSS ---+----------------------------+

   amp: INP on Y, INN on X, OUT on node A (AO = AI)
   battery: A -- XNREP -- m -- XPREP -- bd, with b driven from q through XNSF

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

IBN1 feeds the amplifier. IBN2 enters XNDIODE, and every other current is a copy of it in units of IB/16 (2.5 uA at 40 uA of IB) on nfet_01v8_lvt 10/0.5 fingers or, through XNFEED and XPDIODE, on pfet_01v8_lvt 10/1 fingers.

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

The battery is a copy of the X stage at 3/8 of its width. XNREP has its gate on AI and its source on m, and XPREP has its source and well on m and its gate on b. The drain of XNREP is held by XPRIN and XPRCG, whose gate is vcp, so it sits where nd sits. The drain of XPREP (bd) is held by XNBCG, whose gate is vcn and whose density is that of XNCG, so bd sits where pd sits. XNBIN sinks a fixed 1.25 IB and XPLOADQ feeds 0.25 IB into q, so XPREP carries IB at rest. On the negative swing at fs 85 C node q reaches the top of its range and XPLOADQ leaves saturation (finding R5-3 of "Design review"), and XPREP then carries 1.10 IB at -0.5 mA. The loop closes from q to b through the follower XNSF. A direct connection of XNBCG to b cannot serve, because b sits above bd at tt and 85 C (0.70 V against 0.35 V at fs 85 C) and below it at -40 C (0.15 V against 0.38 V at sf -40 C). XCQ is placed at q to keep the unity-gain frequency of this loop below the pole of node b. The loop was not run on its own, so its stability is seen only through the peaking and phase-margin figures below.

.. include:: topology_tables.rst
   :start-after: .. begin held-battery
   :end-before: .. end held-battery

The held Vds of the top mirror is set by vcp. XPMR is a diode at about the mirror's density, and the divider XRTOP and XRBOT places r1 at 0.6 of its \|Vgs\| below VDD. XPCR, at the density of XPCG, drops from r1 to vcp, so XPCG places nd 0.6 \|Vgs\| of the replica (plus the divider's load) below VDD. The held Vds therefore falls with the mirror's \|Vgs\| at the hot fast corners. Both resistors scale with ``rtc``, and only their ratio sets the share. The bottom held Vds is Vgs of XNMR minus the difference between XNCG and XNCR, which runs at a twentieth of its density.

The held voltages come from the bench ``held_detail``, which leaves X open and Z into 1 kOhm to 0.75 V. ``nd_drop_v`` is VDD - nd, the held Vds of the top mirror input, ``pd_v`` the held Vds of the bottom one and ``vgs_pin_mv`` the \|Vgs\| of XPIN. The same bench then pulls 0.5 mA out of X and pushes 0.5 mA into it to read the mirror devices at the ends of the swing.

.. include:: topology_tables.rst
   :start-after: .. begin held-nodes
   :end-before: .. end held-nodes

Results
~~~~~~~

``make studies-topology`` runs this candidate on the study's benches at the nine corners with both resistor models (Vy = 0.8 V, kx = 8/3), and its tables are in the generated file at the end of this document, under ``held``. The two summary tables there give the worst value of every figure with its corner. With the kit's resistor model the X-stage current stays within 0.960 to 1.045 of kx IB, Iz/Ix at 100 kHz within 0.974 to 1.034, its bandwidth at 240 MHz or more, the peaking under 0.02 dB, \|Vx/Ix\| at 1 MHz at most 82.9 Ohm (ss 85 C), the transimpedance bandwidth at 166 MHz or more, the supply current at most 0.84 mA, the phase margin of the offset loop at 65.8 degrees or more and the start-up ratio within 0.995 to 1.006 (0.993 to 1.001 with the coefficient emulated). Over the swing \|Vx/Ix\| stays at most 71.0 Ohm. The margins are taken with Z held at 0.5, 0.75 and 1.0 V and cover every device of the conveyor, ``bias_tr`` (start-up devices left out) and ``amp``.

Misses
~~~~~~

* XPCG is in triode at ff 85 C and fs 85 C, by 40 and 76 mV with the kit model (42 and 78 mV emulated), and its replica XPRCG by 43 and 79 mV, while XPIN keeps 114 and 72 mV. At fs 85 C the mirror's \|Vgs\| is 321 mV and the held Vds 240 mV, which leaves XPCG 81 mV of Vds against a Vdsat of 156 mV. XPIN's Vdsat is 168 mV, so the two margins add up to the mirror's \|Vgs\| less both Vdsat (``top_headroom_mv``, -3.3 mV at fs 85 C) whatever the split. The split favours XPIN, because a held Vds near XPIN's Vdsat made the top mirror over-copy (see "Attempts"). This is the case of R3-2 in "Design review of the architecture", section "Second round", shown with the top mirror close to diode-connected.

.. include:: topology_tables.rst
   :start-after: .. begin held-hot
   :end-before: .. end held-hot

.. include:: topology_tables.rst
   :start-after: .. begin held-common_gate
   :end-before: .. end held-common_gate

* The chord gain at -0.5 mA is 0.881 to 0.930 (``chord_m050``). At tt the top output carries 154.9 uA at rest against 134.9 uA in its input (744.7 mV of Vds against 373.5 mV), and at -0.5 mA it carries 524.8 uA against 551.6 uA (293.6 mV against 382.5 mV). The two copy errors take 0.094 off the chord over 0.5 mA (``chord_loss_top``).

.. include:: topology_tables.rst
   :start-after: .. begin held-top_mirror
   :end-before: .. end held-top_mirror

* The chord gain at +0.5 mA is 0.939 to 0.943 at the four cold corners (``chord_p050``). At ss -40 C the bottom output carries 139 uA at rest against 128.9 uA (754.8 mV against 423.4 mV), and at +0.5 mA 517.1 uA against 534.2 uA (284.4 mV against 426.2 mV). The bottom held Vds is highest at the cold corners (0.37 to 0.44 V against 0.26 to 0.35 V elsewhere), so both copy errors grow there, and the bottom mirror takes 0.050 to 0.060 off the chord at those corners (``chord_loss_bottom``).

.. include:: topology_tables.rst
   :start-after: .. begin held-bottom_mirror
   :end-before: .. end held-bottom_mirror

* At fs 85 C the transimpedance bandwidth (166 MHz) and the current bandwidth (240 MHz) are the lowest, and \|Vx/Ix\| is largest at ss 85 C with the kit model (82.9 Ohm).

Attempts
~~~~~~~~

The earlier sizings below were run on the candidate's own decks, kept outside the project, before the study's benches existed. ``make studies`` does not reproduce them, so the table records only what each change did.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - bottom replica XNMR 6/0.7 um and XNCR 100 um
     - pd sat high, and XNCG kept less margin than the row asks at every corner. XNMR was widened to 20 um and XNCR to 200 um, which lowered pd and restored the margin of XNCG.
   * - divider at 0.45 of \|Vgs\|, top mirror 240/0.7 um
     - XPCG came closer to saturation at fs 85 C, but XPIN ran near its Vdsat, the top mirror over-copied and Iz/Ix at 100 kHz rose above its row at ff 85 C and fs 85 C.
   * - same with the top mirror 160/1.0 um
     - XPCG was saturated at fs 85 C, but XPIN's margin fell further, Iz/Ix at 100 kHz stayed above its row and the current bandwidth fell below its row at fs 85 C.
   * - divider at 0.6 of \|Vgs\|, top mirror 240/0.7 um (kept)
     - the point that the study's benches run, with the figures of the generated tables
