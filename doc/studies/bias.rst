Bias reference
==============

The conveyor takes its bias current IB from a threshold-referenced reference, ``bias_tr`` in ``doc/studies/bias/bias_tr.spice``. An NMOS LVT sensing device carries a copy of IB, and its gate-source voltage is placed across a res_xhigh_po resistor, so that IB = Vgs/R. It is the reference of "LADCC architecture", section "Conveyor", item 5 of "Topology", resized for finding R4-1 of "Design review of the architecture", section "Third round". IB is 40.1 uA at tt with the kit's resistor model. The constant-gm cell of the first plan, ``bias_cgm``, was run beside it as the alternative.

Design
------

XMSENSE has its source on VSS and its gate on node X, the top of XR1. The feedback device XMCAS (the cascode of the plan) takes its gate from the drain of XMSENSE (node D) and its source from X, so it holds X at Vgs of XMSENSE and carries the resistor current up into the PMOS diode XMPDIODE. The diode sets the gate line G, and XMPFEED returns a 1:1 copy of that current into D. XMPOUT1 and XMPOUT2 are further 1:1 copies of the gate line and leave the cell as current outputs. Every PMOS device sits in an n-well on VDD and every NMOS device on VSS.

.. list-table:: Devices of ``bias_tr``
   :header-rows: 1

   * - Instance
     - Device
     - W/L (um)
     - m
     - Function
   * - XMSENSE
     - nfet_01v8_lvt
     - 10/1
     - 16
     - sensing device, 0.25 uA/um at IB
   * - XMCAS
     - nfet_01v8_lvt
     - 10/0.5
     - 4
     - feedback device, holds X at Vgs of XMSENSE
   * - XR1
     - res_xhigh_po_1p41
     - 1.41/8.2
     - 1
     - sets IB, 12.16 kOhm at tt
   * - XMPDIODE
     - pfet_01v8_lvt
     - 10/1.5
     - 24
     - gate-line diode, 0.17 uA/um at IB
   * - XMPFEED
     - pfet_01v8_lvt
     - 10/1.5
     - 24
     - copy into D
   * - XMPOUT1
     - pfet_01v8_lvt
     - 10/1.5
     - 24
     - output IBN1, amplifier tail
   * - XMPOUT2
     - pfet_01v8_lvt
     - 10/1.5
     - 24
     - output IBN2, conveyor
   * - XMPULL1, XMPULL2
     - pfet_01v8_lvt
     - 0.42/8
     - 1
     - start-up pull-up of node S, in series, gates on VSS
   * - XMDETECT
     - nfet_01v8_lvt
     - 10/1
     - 2
     - start-up detector, gate on X, pulls S low while IB flows
   * - XMSTART
     - nfet_01v8_lvt
     - 1/0.5
     - 1
     - start-up device from G to X, gate on S

.. list-table:: Ports of ``bias_tr``
   :header-rows: 1

   * - Port
     - Function
   * - VDD
     - supply, 1.5 V
   * - VSS
     - ground and substrate
   * - IBN1
     - PMOS current output into the error amplifier's NMOS tail diode
   * - IBN2
     - PMOS current output into the conveyor's NMOS diode
   * - rtc (parameter)
     - factor on the length of XR1, 1 for sign-off and layout

Each output is 24 units of 10/1.5 um, like the gate-line diode, so it delivers IB at a ratio of 1:1, and one unit carries IB/24 (1.67 uA at tt). Another share is obtained with another m on XMPOUT1 or XMPOUT2, for example m=12 for IB/2. The user's diode is a unit nfet_01v8_lvt of 10/0.5 um in every testbench here. An output keeps at least 705 mV of Vds - Vdsat into that diode, so its node may rise by that much before the copy leaves saturation. The fragment is a subcircuit of kit devices only and can be included as it stands by step 4b. Where a tool cannot evaluate the length expression of XR1, l=8.2 describes the same device.

The PMOS gate line runs in weak inversion at L = 1.5 um, which keeps \|Vgs\| at or below 0.791 V and Vdsat between 75 and 82 mV at ss -40 C and sf -40 C. This is the fix of R4-1. The feedback device's Vds is VDD - \|Vgs\| of XMPDIODE - Vgs of XMSENSE, and the wide sensing device keeps its Vgs near 0.5 V, so 232 to 256 mV of Vds remain there against 56 to 60 mV of Vdsat.

The feedback device is an LVT device and not the native nfet_03v3_nvt. A native device of 10/0.5 um (m=2) was tried there in an earlier sizing with a longer gate line (L = 2 um). Its Vgs is so negative at 85 C that node D fell to about 0.13 V at sf 85 C and ff 85 C, which left XMSENSE 60 to 85 mV of margin. The LVT device puts D near 1 V instead, and XMPFEED still keeps at least 150 mV of margin above it.

Normal operation
----------------

XMPFEED forces IB into XMSENSE, whose Vgs then appears across XR1 through XMCAS. XMCAS carries Vgs/R into XMPDIODE, so the loop settles where the copy of Vgs/R equals the current that produces that Vgs. The slow corners pair a high resistor with a high NMOS threshold, and the fast corners a low resistor with a low threshold, so the threshold takes back part of the resistor's shift. With the kit model the resistor is flat in temperature, and IB falls from cold to hot as Vgs falls. With the coefficient emulated the resistor falls by about 27 % from -40 C to 85 C, and IB rises from cold to hot instead.

Every figure is run at the nine corners of the specification, first with the kit resistor model as sign-off sees it (rows with rtc=1.0) and then with the body coefficient emulated (rows with the corner's factor as rtc). The figures are:

.. list-table:: Figures of the operating-point bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - ib_ua, ib2_ua
     - current of IBN1 and IBN2 into the unit diodes (uA)
   * - gm_us
     - gm of the unit diode on IBN1 (uS)
   * - idd_ua
     - supply current of the reference, the two output currents subtracted (uA)
   * - isu_pct
     - current of XMSTART in percent of ib_ua
   * - margin_DEVICE, least margin
     - Vds - Vdsat of each device that must stay saturated (mV), and the least of them with its device. The start-up devices are left out, because XMDETECT sits in triode by design, XMPULL1 and XMPULL2 act as a resistor and XMSTART is off
   * - vgs_p_mv, vdsat_p_mv
     - \|Vgs\| and Vdsat of XMPDIODE, which every PMOS device of the gate line shares
   * - vds_cascode_mv, vdsat_cascode_mv
     - Vds and Vdsat of XMCAS
   * - r_ohm
     - resistance of XR1 at its operating point (used by the resistor comparison)

.. include:: bias_tables.rst
   :start-after: .. begin tr_op
   :end-before: .. end tr_op

.. include:: bias_tables.rst
   :start-after: .. begin tr_margins
   :end-before: .. end tr_margins

.. include:: bias_tables.rst
   :start-after: .. begin tr_gate
   :end-before: .. end tr_gate

Start-up
--------

With no current, X is at 0 V and XMDETECT is off, so the pull-up holds S high and XMSTART pulls the gate line down. The PMOS copies then drive D up, XMCAS turns on and the loop takes over. Once IB flows, X sits at Vgs of XMSENSE, XMDETECT holds S near 0 V and XMSTART sees a negative Vgs, so it releases.

The start-up bench ramps VDD from 0 V to the corner's supply in 0.1 us and, in a second copy of the testbench in the same run, in 100 us. It reads the supply current of each copy, outputs included, 10 us after the end of its ramp and divides it by the operating-point value at full supply (idd_ratio_fast and idd_ratio_slow, with ib_fast_ua and ib_slow_ua at the same instants). The operating point cannot show a stuck reference, because the zero-current state and the running state are both solutions of the core. The zero-state bench therefore starts a transient at full supply from that state (G at VDD, D and X at 0 V, S armed at VDD) with ``uic``, and reports the peak start-up current (isu_peak_ua), the output current after 9.9 us over its operating-point value (ib_ratio), and the start-up current left then (isu_end_pct).

.. include:: bias_tables.rst
   :start-after: .. begin tr_start
   :end-before: .. end tr_start

.. include:: bias_tables.rst
   :start-after: .. begin tr_zero
   :end-before: .. end tr_zero

Supply step
-----------

The operating-point bench repeats the DC solution at 0.95 and 1.05 times the corner's supply (1.425 V and 1.575 V). The sensitivity sens is the change of ib_ua between the two, over its value at the nominal supply, divided by 10 %, in %/%. sens_core is the same for the resistor current, read as the voltage across XR1. The core moves by at most 0.05 %/%, so nearly all of sens is channel-length modulation of the output copy, whose Vds follows VDD while that of the diode does not.

.. include:: bias_tables.rst
   :start-after: .. begin tr_supply
   :end-before: .. end tr_supply

Resistor model
--------------

ngspice 45 drops tc1 and tc2 of the res_xhigh_po body, because the kit puts them on a resistor whose value depends on its voltage. The heads keep their own coefficient. The decks stand in for the body's coefficient by scaling the drawn length of XR1 by rtc = 1 + tc1 (T - 25) + tc2 (T - 25)^2, with tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 taken from the kit's ``.model resbody`` card, and rs the sheet resistance of the corner's resistor parameters. ``python -m ladcc.studies.tempco factors signoff/ladcc.limits.toml`` prints the factor of each corner, and the corner column of every table shows the factor that the run used. Note that the scaling also moves the 0.0592 um length offset of the model, which adds about 0.1 % at -40 C.

``python -m ladcc.studies.tempco check`` compares r_ohm of XR1 at ss -40 C with the kit's equations for rhead and rbody (heads with their coefficient, the body with or without its own), and fails when either run is more than 1 % away. At -40 C the body is about 18 % above its flat value, so a coefficient of the wrong sign would be about 30 % off, and a kit model that applied the coefficient itself would fail the flat row.

.. include:: bias_tables.rst
   :start-after: .. begin tempco
   :end-before: .. end tempco

Constant-gm cell
----------------

``bias_cgm`` in ``doc/studies/bias/bias_cgm.spice`` is a beta multiplier. A diode-connected nfet_01v8_lvt of 10/0.5 um (XMNDIODE) and four of the same in parallel (XMNWIDE, m=4) carry equal currents from the same PMOS gate line, and a res_xhigh_po_5p73 resistor of 5.4 um (XR1, 1.94 kOhm at tt) in the source of XMNWIDE sets gm of the diode device to a multiple of 1/R. The diode device is a unit device, so gm_us of the unit diode on its output equals its own. The gate line, the outputs and the start-up branch are those of ``bias_tr``, with the detector's gate on node N.

.. include:: bias_tables.rst
   :start-after: .. begin cgm_op
   :end-before: .. end cgm_op

.. include:: bias_tables.rst
   :start-after: .. begin cgm_supply
   :end-before: .. end cgm_supply

.. include:: bias_tables.rst
   :start-after: .. begin cgm_start
   :end-before: .. end cgm_start

.. include:: bias_tables.rst
   :start-after: .. begin cgm_zero
   :end-before: .. end cgm_zero

Choice
------

The threshold-referenced cell is kept. Both cells start at every corner with both ramps, leave the zero-current state, release their start-up device, and keep more than 150 mV of margin on every saturated device with either resistor model. The threshold-referenced cell holds IB within 33.3 to 50.0 uA with the kit model (1.50 to 1) and 32.2 to 49.8 uA with the coefficient emulated (1.55 to 1), against 26.2 to 60.2 uA (2.30 to 1) and 21.8 to 71.5 uA (3.28 to 1) for the constant-gm cell. Its unit gm spans 451 to 781 uS with the kit model and 508 to 704 uS with the coefficient, where the constant-gm cell gives 491 to 684 uS and 428 to 750 uS, so the constant-gm cell is better only with the flat resistor that silicon does not have. Its supply sensitivity is 0.19 to 0.31 %/% against 0.49 to 0.91 %/%. Its largest IB is 50.0 uA (ff -40 C, kit model) against 71.5 uA for the constant-gm cell (ff 85 C, coefficient emulated), and the conveyor's supply current scales with IB. The lowest unit gm with the coefficient is 508 uS at ss 85 C, 0.88 of its tt value, which is the figure that the X-resistance budget of "LADCC architecture", section "Budgets", is checked against.

Study rows
----------

``doc/studies/bias/bias.toml`` holds rows that ``signoff sim`` judges for ``bias_tr`` in every run of the study. A row that is not met makes ``signoff sim`` and ``make studies-bias`` fail. All of them were met in the run behind the tables.

.. list-table:: Rows of the study
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - tr_startup_fast, tr_startup_slow
     - idd_ratio_fast, idd_ratio_slow
     - 0.95 to 1.05, as the specification's start-up row
   * - tr_zero_exit
     - ib_ratio
     - 0.95 to 1.05
   * - tr_release
     - isu_pct
     - at most 1 %
   * - tr_margin
     - least_margin, the least margin_DEVICE
     - at least 50 mV
   * - tr_gate_line
     - vgs_p_mv
     - at most 800 mV

What failed
-----------

Nothing fails in the final runs. Two earlier sizings did. In the first, the detector was a single 2/1 um device against one pull-up. Once the wide sensing device lowered X to about 0.4 V, the detector lost to the pull-up at 85 C, and the start-up device stayed on and carried nearly all of IB in place of XMCAS. The detector was widened to 20 um and the pull-up split into two devices in series. The first constant-gm resistor was a res_xhigh_po_1p41 bar of 1.3 um. At ff -40 C with the coefficient emulated the operating point converged to a point with XR1's node at about 15 kV, which the transient runs did not share. The longer and wider bar of 5.73 by 5.4 um removed it.

Runs
----

``make studies-bias`` (also run by ``make studies``) empties ``build/studies/bias/``, writes the factors with ``python -m ladcc.studies.tempco factors signoff/ladcc.limits.toml``, and runs the six benches (``tr_op``, ``tr_zero``, ``tr_start``, ``cgm_op``, ``cgm_zero``, ``cgm_start``) with

``signoff sim doc/studies/bias/bias.toml tr_op tr_zero tr_start cgm_op cgm_zero cgm_start --schematic -j 4 --at rtc=1 --out build/studies/bias/flat``

for the kit model at all nine corners, and once for each corner with

``signoff sim doc/studies/bias/bias.toml tr_op tr_zero tr_start cgm_op cgm_zero cgm_start --schematic -j 4 --corner CORNER --at rtc=FACTOR --out build/studies/bias/emulated_CORNER``

for the emulated coefficient. It then writes ``doc/studies/bias_tables.rst`` with ``python -m ladcc.studies.collect`` and ``python -m ladcc.studies.tempco check``, and each table there names the command that made it. The first line of that file names the commit of the run. The whole target takes under a minute on four cores, and it fails when a run or a row fails.
