Conveyor topology study
=======================

The study compares class-AB CCII+ candidates for the conveyor before sizing starts, as "LADCC architecture", section "Conveyor", subsection "Topology study", asks. Every candidate is simulated from its schematic at the nine corners of the specification, with the threshold-referenced reference ``bias_tr`` of the bias study and the error amplifier ``amp`` of step 4a as they stand, once with the kit's res_xhigh_po model (rtc = 1) and once with the body's temperature coefficient emulated (rtc from ``python -m ladcc.studies.tempco factors``, as in the bias study).

Both port currents are taken positive into the port, as in "LADCC architecture", section "Ports". A correct CCII+ then gives Iz = Ix, so a current pushed into X draws the same current into Z from its load, and the current gain reads +1 (``phase_deg`` near 0 at 100 kHz).

Candidate interface
-------------------

A candidate is one file ``doc/studies/topology/ccii_NAME.spice``. It defines ``ccii_core`` with the ports X, Y, Z, VDD, VSS, AO and AI and the parameter rtc, and ``ccii``, which only joins AO and AI into node A. AO is the error amplifier's output and AI the gate of the native follower. The benches probe the fixed names ``xbias``, ``xamp``, ``XNAT``, ``XPFOL`` and the nets ``b`` and ``ai`` inside ``ccii_core``. The line ``* kx = NUMBER`` directly above ``.subckt ccii_core`` gives the design ratio of X-stage current to IB. A candidate may add a line ``* vy = NUMBER`` to run at another Y voltage (0.75 V when it is absent).

A candidate is chosen with ``-D candidate=NAME`` on ``signoff sim doc/studies/topology/topology.toml``. ``make studies-topology`` runs every candidate file that exists in the folder.

Testbenches
-----------

Every bench instantiates ``xdut x y z vdd 0 ccii rtc={rtc}``, takes its supply from ``{vdd}`` and Y from ``{vy}``. Z goes into 1 kOhm to 0.75 V unless the table says otherwise.

.. list-table::
   :header-rows: 1

   * - Bench
     - Configuration
     - Figures
   * - ``op``
     - X open, Z held at ``{vz}`` (0.5, 0.75 and 1.0 V)
     - ``margin_DEVICE`` (Vds - Vdsat in mV of every MOS device), ``least_margin``, ``ix_ratio`` (current of XNAT over kx IB, with IB the current of the reference's XMSENSE), ``offset_mv`` (Vx - Vy), ``idd_ma``, ``iz_ua`` (quiescent current into Z), ``a_v``, ``b_v``
   * - ``current``
     - AC current into X
     - ``gain`` (\|Iz/Ix\| at 100 kHz), ``bw_mhz`` (-3 dB from that value), ``peak_db`` (largest \|Iz/Ix\| above 100 kHz over the 100 kHz value, at least 0), ``phase_deg``
   * - ``ports``
     - each port driven in turn, the others held
     - ``rx_ohm`` (\|Vx/Ix\| at 1 MHz), ``ry_kohm`` (1 MHz), ``rz_kohm`` (100 kHz)
   * - ``tia``
     - AC current into X, 1 kOhm and 0.5 pF at Z
     - ``bw_mhz``, ``zt_kohm`` (transimpedance at 100 kHz)
   * - ``swing``
     - DC sweep of Ix over plus and minus 0.5 mA, then an operating point and a short AC run at -0.5, -0.25, 0, 0.25 and 0.5 mA
     - ``gain_min``, ``gain_max`` (chord gain (Iz(Ix) - Iz(0))/Ix), ``ss_m050`` to ``ss_p050`` (\|Iz/Ix\| at 100 kHz), ``rx_m050`` to ``rx_p050`` and their largest ``rx_ohm`` (\|Vx/Ix\| at 1 MHz), ``dvx_m050_mv`` to ``dvx_p050_mv`` (change of Vx - Vy from Ix = 0), ``a_m050_v`` and ``b_m050_v`` and so on, ``least_margin_m050`` and so on, ``sweep_apart_ua``
   * - ``loop``
     - AC at Y, X open
     - ``pm_deg`` and ``ugf_mhz`` of T = H/(1 - H) with H = Vx/Vy, ``pm_probe_deg`` and ``ugf_probe_mhz`` from a probe at node A, ``crossings``
   * - ``startup``
     - VDD ramped from 0 V in ``{ramp_us}`` (0.1 and 100 us), then held for 10 us
     - ``idd_ratio`` (supply current at the end of the hold over the operating point at full supply)
   * - ``held_detail``, ``third_detail``
     - X open, then Ix at -0.5 mA and (``held`` only) +0.5 mA, each run only on its own candidate
     - held voltages, node b, the top common-gate device and the mirror devices, named in the candidate's section
   * - ``overcopy``
     - one pfet_01v8_lvt (cell ``pfet_row``) per row, Vgs set for the row's density at 0.3 V of Vds
     - ``ratio_l0p7_0p9ua`` and so on (Id at 0.75 V over Id at 0.3 V of Vds, here for L = 0.7 um and 0.9 uA/um)
   * - ``noise``
     - AC current into X, noiseless load
     - ``in_pa`` (X-port input current noise at 1 MHz in pA/rtHz, Z noise referred to X through Iz/Ix), as the sign-off bench ``noise``
   * - ``thd``
     - 4 MHz sine of 0.25 mA into X
     - ``thd_db``, ``h2_db``, ``h3_db``, ``out_vpp`` from ``python -m benches.thd``, as the sign-off bench ``thd``
   * - ``swing_mc``
     - DC sweep of Ix over plus and minus 0.5 mA, then an operating point at -0.5, -0.25, 0, 0.25 and 0.5 mA
     - ``chord_m050`` to ``chord_p050`` and their least and greatest ``gain_min`` and ``gain_max``, ``iz_rest_ua`` (current into Z at Ix = 0), ``nd_z_mv`` (nd - V(Z) at -0.5 mA), ``pd_z_mv`` (pd - V(Z) at +0.5 mA), ``sweep_apart_ua``
   * - ``swing_offset``
     - as ``swing_mc``, with ``{offt}`` and ``{offb}`` passed to the conveyor
     - as ``swing_mc``

Device names are not known to a fixed deck, so ``op`` and ``swing`` are command benches. ``python -m ladcc.studies.margins`` walks the netlist from ``ccii`` down to every kit MOS device, replaces each control line ``margins LABEL`` of the deck by prints of that device's vds and vdsat, runs ngspice on the deck with the run's header and netlist, and prints the figures. The kit's pfet reports vds and vdsat with the n-channel sign, so one formula serves both polarities. The four start-up devices of the reference (XMPULL1, XMPULL2, XMDETECT and XMSTART) are left out, as in the bias study, because they are not meant to be saturated. ``signoff sim`` shows at most 30 figures of a run, so every figure, each device's margin included, is also written to ``figures.txt`` in the run's folder as a line of bench ``op-all`` or ``swing-all``, which the tables read.

``sweep_apart_ua`` is the largest difference of Iz between the DC sweep and the operating points at the five currents. signoff runs ngspice in its hsa mode, which solves every point of a DC sweep from scratch as it solves an operating point, so the figure can only show the solver landing on another root at one of the points. It cannot show a second state that the circuit reaches from a neighbouring point, which the transient ramps of ``latch`` look for.

``noise`` and ``thd`` are the sign-off decks with the candidate's rtc and Y at ``{vy}``. ``swing_mc`` and ``swing_offset`` probe the held drains nd and pd inside ``ccii_core``, so they run only on candidates that have both nets (``held`` and ``track``). They are meant for mismatch runs outside CI (``--samples N``). ``signoff sim`` then prints only the range and sigma of each figure, and each sample's figures stand in ``run.log`` of its folder ``CORNER_..._sample_SEED``. Sample K is run with seed K, or under ``--seed S`` with seed 10000 (S mod 100000) + K, so that ``--seed 20261223`` gives seeds 612230001 and up. ``python -m ladcc.studies.samples table`` reads those folders and gives the mean, sigma (n - 1), least and greatest of each figure with its sample.

``swing_offset`` needs a candidate whose ``ccii`` takes the parameters offt and offb. ``python -m ladcc.studies.gate_offset IN OUT --gate XSZ=offt --gate XTZ=offb`` writes such a copy. It moves the gate of each named device to a new net, joins that net to the old gate through a source ``V<NAME>OFF`` of value ``{PARAMETER}`` (so the gate sits PARAMETER above its old net), and adds the parameter with a default of 0 to every subcircuit from the device's up to ``ccii``. The copy contains ideal sources, so it stays in ``build/`` and is placed in this folder as a candidate file only for the run.

The phase margin is the least margin over every unity crossing of \|T\|, with the phase unwrapped by ngspice (``cph``) and folded into -180 to 180 degrees, so that a loop of the wrong sign reads near 0. ``python -m benches.loop`` finds the crossings in what the deck writes with ``wrdata``. The probe method instantiates ``ccii_core`` twice with AO and AI apart, one copy with a voltage injected in series and one with a current injected into AI, and combines the two returns by Middlebrook's formula T = (Tv Ti - 1)/(Tv + Ti + 2). The H method holds on an extracted netlist, and the probe method checks it.

Study rows
----------

``topology.toml`` includes the specification, so every row of the specification whose bench the study runs is judged in each run. It adds two rows of its own for the topology study's gate.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - device_margin
     - ``op.least_margin`` at Z = 0.5, 0.75 and 1.0 V
     - at least 50 mV
   * - x_stage_current
     - ``op.ix_ratio`` at the same points
     - 0.7 to 1.4

A missed row is a result of the study. ``signoff sim`` exits with 1 for it, so the make target accepts that exit only when ``python -m ladcc.studies.collect --check`` finds the output whole, with figures from every run and every row measured.

Candidate 1: diode-connected mirrors
------------------------------------

``ccii_diode.spice`` is the conveyor of the first plan. The native follower XNAT (gate on AI) and the PMOS follower XPFOL (gate on b, own well on X) are joined at X. The floating battery between A and b holds a native replica XNREP and a PMOS diode XPREP (own well on its source m) at 1/kx of the followers' widths, both carrying IB. XNREP's drain goes into XPRD, a diode at 1/kx of the top mirror input, so that its Vds equals that of XNAT. XSINK, a copy of the IBN2 diode XNBIAS, sinks IB at b. The amplifier takes IBN1, with INP on Y and INN on X, so a rise of X pulls A down. Each follower drain goes into a diode-connected 1:1 mirror, and the two outputs join at Z. The dominant-pole capacitor is the amplifier's own, on AO. kx is 2.5, so the X stage carries 100 uA at 40 uA of IB.

.. list-table:: Devices of ccii_diode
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
     - native follower
   * - XPFOL
     - pfet_01v8_lvt
     - 5/0.35
     - 30
     - PMOS follower, well on X
   * - XNREP
     - nfet_03v3_nvt
     - 4/0.5
     - 4
     - battery native replica
   * - XPREP
     - pfet_01v8_lvt
     - 5/0.35
     - 12
     - battery PMOS diode, well on m
   * - XPRD
     - pfet_01v8_lvt
     - 5/0.35
     - 12
     - replica of the top mirror input at XNREP's drain
   * - XNBIAS, XSINK
     - nfet_01v8_lvt
     - 10/1
     - 16 each
     - diode on IBN2 and the battery sink
   * - XPIN, XPOUT
     - pfet_01v8_lvt
     - 5/0.35
     - 30 each
     - top mirror
   * - XNIN, XNOUT
     - nfet_01v8_lvt
     - 5/0.35
     - 16 each
     - bottom mirror
   * - xbias, xamp
     - ``bias_tr``, ``amp``
     -
     -
     - reference and error amplifier

The small-signal rows hold at every corner with the kit's resistor model, except the X resistance at ss 85 C. The full swing, the device margin and the X-stage current are missed, as the feasibility runs of the first plan predicted.

.. list-table:: ccii_diode over the nine corners (make studies-topology)
   :header-rows: 1

   * - Figure
     - Kit resistor model
     - Coefficient emulated
     - Limit
   * - least device margin at rest
     - 1.2 mV (fs 85 C, XPRD) to 182 mV
     - 4.9 mV (fs 85 C, XPRD) to 167 mV
     - at least 50 mV
   * - ix_ratio
     - 0.656 (ss -40 C) to 1.20 (fs 85 C)
     - 0.665 (ss -40 C) to 1.16 (ff 85 C)
     - 0.7 to 1.4
   * - Iz/Ix at 100 kHz
     - 0.975 to 1.040
     - 0.978 to 1.070 (fs -40 C)
     - 0.95 to 1.05
   * - Iz/Ix bandwidth
     - 458 to 675 MHz
     - 435 to 622 MHz
     - at least 150 MHz
   * - peaking
     - 0 dB
     - 0 dB
     - at most 1 dB
   * - \|Vx/Ix\| at 1 MHz
     - 29.6 to 104.3 Ohm (ss 85 C)
     - 37.0 to 100.3 Ohm (ss -40 C)
     - at most 100 Ohm
   * - transimpedance bandwidth
     - 242 to 280 MHz
     - 232 to 283 MHz
     - at least 20 MHz
   * - supply current
     - 0.310 to 0.609 mA
     - 0.262 to 0.686 mA
     - at most 1.5 mA
   * - chord gain, least and greatest
     - 0.717 (sf -40 C) and 1.099 (fs 85 C)
     - 0.718 (sf -40 C) and 1.090 (fs -40 C)
     - 0.95 to 1.05
   * - \|Vx/Ix\| over the swing, largest
     - 45.4 to 283.9 Ohm (sf -40 C)
     - 50.6 to 286.3 Ohm (sf -40 C)
     - at most 100 Ohm
   * - phase margin, H method
     - 70.5 to 76.3 degrees
     - 70.1 to 77.0 degrees
     - at least 55 degrees
   * - start-up ratio, both ramps
     - 0.9997 to 1.0006
     - 0.9992 to 1.0010
     - 0.95 to 1.05

At tt the two loop methods give 72.79 and 72.98 degrees of phase margin and 5.42 and 5.50 MHz of unity-gain frequency. Over the nine corners they differ by at most 0.25 degrees and 2.0 %, which is close enough to catch a wrong sign or a factor of 2 in frequency.

What fails, and why:

* The PMOS diodes XPRD, XPREP and XPIN keep only 1 to 6 mV of Vds - Vdsat at fs 85 C (table ``diode-hot``). A diode-connected LVT PMOS in weak inversion there has \|Vgs\| close to its own Vdsat, so the row counts it as out of saturation although the diode conducts as intended. XPFOL has 25.5 mV at fs -40 C with the kit model, and XSINK 59.7 mV at sf -40 C (node b at 105 mV).
* The X stage carries 0.656 to 0.664 times kx IB at ss -40 C and sf -40 C and 1.20 times at fs 85 C. The battery's PMOS is a plain diode, so its Vds is its own \|Vgs\|, far above the Vds of XPFOL, and DIBL skews the ratio, which is finding R3-3 of "Design review of the architecture", section "Second round".
* The least chord gain is 0.72 to 0.79 and the greatest reaches 1.10, and the small-signal Iz/Ix falls to 0.45 to 0.56 at -0.5 mA. The followers leave saturation at the ends of the swing (XPFOL at +0.25 and +0.5 mA, XNAT or XPOUT at -0.5 mA at the hot corners), and the diode mirrors copy with the Vds of their inputs and not of Z. At ss, sf and fs -40 C the amplifier output reaches its rails, the loop opens, and \|Vx/Ix\| reaches 186 to 286 Ohm.
* \|Vx/Ix\| at rest reaches 104.3 Ohm at ss 85 C with the kit model and 100.3 Ohm at ss -40 C with the coefficient emulated, because the X stage runs at 77 and 48 uA there.
* The quiescent current into Z is -143 to +19 uA with Z held at 0.5 to 1.0 V, because the output resistance at Z is only 5.0 to 12.9 kOhm with L = 0.35 um mirrors. With the coefficient emulated that moves Iz/Ix at 100 kHz to 1.070 at fs -40 C.

.. include:: topology_tables.rst
   :start-after: .. begin diode-rows
   :end-before: .. end diode-rows

The generated file holds every table of the candidate (``diode-op``, ``diode-cold``, ``diode-hot``, ``diode-current``, ``diode-ports``, ``diode-tia``, ``diode-swing``, ``diode-swing_x``, ``diode-swing_nodes``, ``diode-swing_m050``, ``diode-swing_m025``, ``diode-swing_p025``, ``diode-swing_p050``, ``diode-loop`` and ``diode-startup``), each naming the command that made it.

.. include:: topology_tables.rst
   :start-after: .. begin diode-swing
   :end-before: .. end diode-swing

.. include:: topology_tables.rst
   :start-after: .. begin diode-loop
   :end-before: .. end diode-loop

.. include:: topology_held.rst

.. include:: topology_third.rst

.. include:: topology_track.rst

Comparison and choice
---------------------

The table gives the worst value of each figure over the nine corners for the four candidates, with the kit's resistor model first and the coefficient emulated in parentheses. Each value comes from the candidate's two summary tables in the generated file.

.. list-table:: Worst figures over the nine corners (make studies-topology)
   :header-rows: 1

   * - Figure
     - Limit
     - diode
     - held
     - third
     - track
   * - least device margin at rest
     - at least 50 mV
     - 1.2 (4.9) mV
     - -78.9 (-81.6) mV, XPCG and XPRCG at fs 85 C
     - -23.2 (-14.5) mV, XCGP at fs 85 C
     - -178.9 (-173.8) mV, XPRCG at fs 85 C
   * - X-stage current over kx IB
     - 0.7 to 1.4
     - 0.656 (0.665) to 1.20 (1.16)
     - 0.960 (0.960) to 1.045 (1.047)
     - 0.944 (0.953) to 1.31 (1.29)
     - 0.927 (0.925) to 0.965 (0.969)
   * - Iz/Ix at 100 kHz
     - 0.95 to 1.05
     - 0.975 (0.978) to 1.040 (1.070)
     - 0.974 (0.989) to 1.034 (1.022)
     - 1.016 (1.023) to 1.063 (1.059)
     - 1.002 (0.999) to 1.024 (1.034)
   * - Iz/Ix bandwidth
     - at least 150 MHz (190 MHz on the schematic)
     - 458 (435) MHz
     - 240 (258) MHz
     - 171 (178) MHz
     - 230 (253) MHz
   * - \|Vx/Ix\| at 1 MHz
     - at most 100 Ohm
     - 104.3 (100.3) Ohm
     - 82.9 (62.9) Ohm
     - 78.7 (60.6) Ohm
     - 85.6 (65.0) Ohm
   * - transimpedance bandwidth
     - at least 20 MHz
     - 242 (232) MHz
     - 166 (173) MHz
     - 134 (138) MHz
     - 149 (156) MHz
   * - supply current
     - at most 1.5 mA
     - 0.609 (0.686) mA
     - 0.838 (0.854) mA
     - 0.811 (0.873) mA
     - 0.846 (0.874) mA
   * - least chord gain
     - at least 0.95
     - 0.717 (0.718)
     - 0.881 (0.887)
     - 0.937 (0.934)
     - 0.960 (0.964)
   * - greatest chord gain
     - at most 1.05
     - 1.099 (1.090)
     - 1.027 (1.014)
     - 1.070 (1.067)
     - 1.017 (1.021)
   * - \|Vx/Ix\| over the swing
     - at most 100 Ohm
     - 283.9 (286.3) Ohm
     - 71.0 (58.2) Ohm
     - 105.9 (112.9) Ohm
     - 75.4 (62.4) Ohm
   * - phase margin of the offset loop
     - at least 55 degrees
     - 70.5 (70.1) degrees
     - 65.8 (65.5) degrees
     - 70.0 (69.9) degrees
     - 65.8 (65.5) degrees
   * - start-up ratio, both ramps, both models
     - 0.95 to 1.05
     - 0.9992 to 1.001
     - 0.993 to 1.006
     - 0.998 to 1.002
     - 0.986 to 1.011

Step 4b chose the held-drain candidate ``held``, as the first three columns show. It was the only one of the first three that holds all six binding rows of the specification and the locked rows of the review (peaking, phase margin, start-up, the greatest chord gain and the X resistance over the swing) at every corner with both resistor models. It misses the least chord gain (0.881) and the top common-gate device's saturation at ff 85 C and fs 85 C, the second being the case that finding R3-2 allows to stand as a listed margin. The third candidate comes closest to the full swing (0.934), but it pays with Iz/Ix of 1.063 at sf 85 C, a greatest chord gain of 1.070 and 105.9 Ohm of X resistance over the swing at sf -40 C, which break a binding row and two locked rows. The diode-connected candidate misses the full swing by far and the X resistance at ss 85 C.

The third candidate's return of the hold current at the held node and its longer top mirror are the levers that lifted the -0.5 mA end from 0.881 to 0.934. They go to the sizing of step 5 as options of the chosen topology, where the optimiser can trade them against the bandwidth and the over-copy of the bottom mirror.

A review of the changed plan, by a reviewer who had no part in it and was given only the statement of work, the specification, the plan and these studies, found five faults in the chosen candidate (R5-1 to R5-5 in "Design review"). None of them fails a row of the specification at its corners, but two of them narrow the margins that the sizing of step 5 must restore: the output resistance at Z is 9.6 to 16.5 kOhm, so Iz/Ix meets its row with the 1 kOhm load only because the mirrors' over-copy and the loss into Rz cancel, and the node-b follower runs out of headroom over the swing at sf -40 C.

Step 5a added candidate ``track``, the Z-tracking hold of the plan's fourth round, and it replaces ``held`` as the conveyor. It holds every binding row of the specification, every locked row of the reviews, Iz/Ix with 800 and 1250 Ohm at Z, and the full swing (least chord gain 0.960, 0.964 with the coefficient emulated) at every corner with both resistor models. What it gives up against ``held`` is listed in its section "Misses": the top common-gate device at ff and fs 85 C is further from saturation, XNCG is a few mV short at sf and ff 85 C, the bandwidth at -0.5 mA is 27 MHz at fs 85 C, and mismatch takes the least chord gain below 0.95 in one sample of 40 at three -40 C corners.

The conveyor's netlist is the study's netlist ``doc/studies/topology/ccii_track.spice``, with Vy = 0.8 V and kx = 8/3. The Jinja2 template and ``ladcc/ccii/sizing.json`` carry it, and ``tests/test_netlist.py`` holds every device line of the rendered ``ccii_core`` (nodes, model, W, L, finger count and resistor length) equal to the study's.

Full swing
----------

None of the first three candidates reaches a chord gain of 0.95 at Ix = -0.5 mA at every corner. That study was the first of the three recorded attempts that an out-of-reach row needs, with the best figure of the chosen candidate, 0.881 at sf -40 C. The figures that name the cause are those of candidate ``held``, section "Misses": at tt the top mirror's output carries 154.9 uA at rest against 134.9 uA in its input (744.7 mV of Vds against 373.5 mV), and at -0.5 mA 524.8 uA against 551.6 uA (293.6 mV against 382.5 mV), which takes 0.094 off the chord gain. The cold corners lose a further few percent in the bottom mirror at +0.5 mA and -0.25 mA. Candidate ``third`` shows that returning the hold current and a 1 um top mirror recover most of the loss (0.934 at fs 85 C), at the cost of the rows named above.

Attempt 2 is candidate ``track``. It holds the row at every corner with both resistor models, 0.960 at ff -40 C at worst, because the mirror that carries the large current now copies at equal Vds. The rest over-copy is what is left of the loss. ``ladcc:spec:swing_gain_min`` stays open only because the layout is not drawn, and its schematic item has left ``signoff/pending``.

.. list-table:: Attempts at the full swing (make studies-topology)
   :header-rows: 1

   * - Candidate (attempt 1 unless named)
     - Least chord gain, kit model (emulated)
     - Cause at the worst corner
   * - diode
     - 0.717 (0.718), sf -40 C
     - followers out of saturation and the amplifier at its rail at the ends of the swing
   * - held
     - 0.881 (0.887), sf -40 C
     - over-copy of the top mirror at rest, 0.094 of chord gain at tt
   * - third
     - 0.937 (0.934), fs 85 C
     - over-copy of the 1 um top mirror at rest, about 10 % at 0.56 uA/um
   * - track (attempt 2)
     - 0.960 (0.964), ff -40 C, met
     - over-copy of the top mirror at rest, 11 to 18 uA with its input at about 0.4 V of Vds

Findings of the design review
-----------------------------

Each finding of "Design review of the architecture", sections "Second round" and "Third round", that this study covers is shown on the chosen candidate. The figures come from the ``held`` tables of the generated file.

.. list-table::
   :header-rows: 1

   * - Finding
     - Figures of candidate ``held``
     - Status
   * - R3-1, node B and the battery sink at the cold corners
     - Node b rests at 0.150 V at sf -40 C and 0.195 V at ss -40 C, where the battery sink XNSINK keeps 108.5 and 154.8 mV of margin and XNBIN 334.8 and 387.0 mV (kit model, Z at 0.75 V). Over the swing node b falls to 0.030 V (sf -40 C) and 0.069 V (ss -40 C) at +0.5 mA, while node A moves between 0.640 and 0.880 V (sf -40 C) and 0.737 and 0.989 V (ss -40 C). \|Vx/Ix\| at the four swing points is at most 30.5 Ohm at sf -40 C and 38.4 Ohm at ss -40 C (bench ``swing``).
     - holds at the four points with Vy = 0.8 V: the loop does not rail, and \|Vx/Ix\| over the swing stays at most 71.0 Ohm at every corner. The margin over the swing is thin, because the battery sink XNSINK leaves saturation at +0.5 mA at sf -40 C and the battery collapses near +0.7 mA (+0.4 mA at Vy = 0.75 V), finding R5-2 of "Design review", which stays open for the sizing
   * - R3-2, the top common-gate device at the fast hot corners
     - XPCG has -39.9 mV (ff 85 C) and -75.6 mV (fs 85 C) of margin at rest with the kit model, its replica XPRCG -43.1 and -78.9 mV, while the mirror input XPIN keeps 114.4 and 71.9 mV. The rows hold there, with the top mirror close to diode-connected (bench ``op``).
     - open, listed: the missed margin stands as the plan's second option allows, and the device_margin row of the study fails at those two corners
   * - R3-3, the battery PMOS drain held like the native replica's
     - The X-stage current is 0.960 to 1.045 times kx IB at the nine corners with the real reference (0.960 to 1.047 emulated), bench ``op``
     - fixed
   * - R3-4, start-up of the whole conveyor
     - The supply current 10 us after a 0.1 us and a 100 us ramp is 0.993 to 1.006 of its operating-point value at every corner with both resistor models (bench ``startup``)
     - fixed on the schematic. Sign-off holds the locked ``startup`` row on the conveyor's schematic at 0.995 to 1.006
   * - R4-3, the X port over the swing
     - \|Vx/Ix\| at 1 MHz at the four points is at most 71.0 Ohm (ss 85 C), and Vx - Vy changes by -2.4 to +4.9 mV from its value at Ix = 0 (bench ``swing``). Node A spans 0.433 V (sf 85 C, +0.5 mA) to 0.995 V (fs -40 C, -0.5 mA). The bottom of that range lies below the lower edge of the amplifier's 3 dB output range at the hot corners (0.421 to 0.476 V at Vy = 0.75 V in "Error amplifier"), where the amplifier's gain falls, but the X resistance holds there (42.2 Ohm at sf 85 C, +0.5 mA).
     - fixed: ``swing_x_resistance`` holds, and the change of Vx - Vy is printed and not gated

Runs
----

``make studies-topology`` (also run by ``make studies``) empties ``build/studies/topology/`` and runs ``make topology-NAME`` for every candidate file. For a candidate it reads kx and Vy from the file (VY is 0.75 V where the file names none) and runs

``signoff sim doc/studies/topology/topology.toml op --schematic -j 4 -D candidate=NAME --at vy=VY --at kx=KX --at rtc=1 --out build/studies/topology/NAME/flat_op``

``signoff sim doc/studies/topology/topology.toml current ports tia swing loop startup --schematic -j 4 -D candidate=NAME --at vy=VY --at rtc=1 --out build/studies/topology/NAME/flat``

and the same two once per corner with ``--corner CORNER --at rtc=FACTOR`` and the folders ``emulated_op_CORNER`` and ``emulated_CORNER``. The op bench runs in its own call because only its deck reads kx. A candidate's own detail bench (``TOPO_DETAIL_NAME`` in the Makefile) joins the second call with the kit's resistor model only, and ``overcopy`` (``TOPO_DEVICE_third``) runs once at the nine corners without ``--at``, because its deck holds no conveyor. Benches that a candidate alone runs with both resistor models (``TOPO_EXTRA_NAME``, for ``track`` the benches ``load``, ``swing_ac``, ``gz``, ``latch``, ``supply``, ``noise`` and ``thd``) join both calls. ``make topology-more-track`` then runs the candidate's further runs with the kit's model into ``build/studies/topology/track/more/``: ``current`` and ``tia`` on the copy with junction areas, ``noise`` on a copy with the pb branch at 4 units, ``swing_load`` at 800 and 1250 Ohm, ``swing_mc`` over 40 samples with seed 20261223 at six corners, the probe of ``swing_offset`` at 10 mV, and ``swing_offset`` at the gate offsets that ``python -m ladcc.studies.samples offsets`` derives from the samples.

It then writes ``doc/studies/topology_tables.rst`` with ``python -m ladcc.studies.collect`` (and ``python -m ladcc.studies.samples table`` for the mismatch table). The first line of that file names the commit of the run, and each table names its command. The row table of each candidate comes from the runs with the kit's resistor model. The target fails when a run gives no figures. ``TOPO_JOBS`` (4 unless set) is the number of cores of each ``signoff sim``. With ``TOPO_JOBS=6`` the whole of ``make studies`` took 21.6 minutes from a clean clone of commit 3ba8853, most of it the candidate ``track``.

Generated tables
----------------

.. include:: topology_tables.rst
