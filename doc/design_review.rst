Design review
=============

The plan in "LADCC architecture" was reviewed before any design work, from nothing but the statement of work, the locked specification and the plan itself. Every finding (DR-1 to DR-10) is kept only with a failing case worked through the plan at its worst corner, and the plan was changed as the fix column shows ("Design review of the architecture"). A second set of cases (R2-1 to R2-3) came later from a reading of the plan, with nothing simulated, and the table gives the project's answer to each.

The plan changed after R2-1 to R2-3 and again after the bias runs. "Design review of the architecture" records one more review of each changed plan by a reviewer who had no part in it, in its sections "Second round" and "Third round". Those findings are R3-1 to R3-4 and R4-1 to R4-4 below. R4-2 replaced the PMOS-input error amplifier of the DR-2 fix by an NMOS-input one.

The studies of step 4a and 4b then changed the plan again: the bias reference and the error amplifier were sized ("Bias reference", "Error amplifier"), and the topology study chose the held-drain candidate ("Conveyor topology study"). The changed plan was reviewed once more by a reviewer who had no part in it, given the statement of work, the locked specification, the plan, the three study documents and their netlists, and nothing else. It worked concrete cases in its own ngspice decks with the model sections of sign-off, reproduced the study's figures first, and stopped at five faults (R5-1 to R5-5).

Step 5a built the Z-tracking hold that the plan gained after the topology study, whose review is the section "Fourth round" of "Design review of the architecture" (R6-1 to R6-5 below). The conveyor as built differs from the plan's description: the diode of each selector is fed by a copy of the followers' own current, the floor and ceiling sit at 1.1 and 0.4 V, a low limit bounds the bottom tracking, and the pb line's reference branch carries 16 units. So the changed plan was reviewed twice more by reviewers who had no part in it, each given only the statement of work and the changed plan with its netlists. Each worked concrete cases in its own ngspice decks at the worst corners and stopped at five faults or fewer: T-1 to T-5 on the first built point (ceiling 0.35 V, no low limit, pb branch at 4 units), and U-1 to U-4 on the point with the low limit and the pb branch at 16 units, still with the ceiling at 0.35 V.

Build steps are those of "LADCC architecture", section "Build order". Open rows are named as in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - Id
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - DR-1
     - The native diode of the floating battery has a threshold below zero, so with Vgs = Vds it sits in triode at 2 to 50 mV while the native follower needs -0.06 to -0.21 V. With IB = 20 uA and K = 5 the X stage drew 314 to 349 uA at tt and 736 to 849 uA at ff 85 C instead of 100 uA. The supply current then reaches 1.5 to 1.9 mA at ff 85 C before the amplifier and the reference are counted.
     - high
     - The battery uses a native replica follower at the current density, Vds and source voltage of the X-stage native device. No native diode is used.
     - ``make studies-topology``, candidate ``held``, bench ``op``: the study's row ``x_stage_current`` holds the X-stage current at 0.960 to 1.047 times kx IB at the nine corners with both resistor models, with a native replica follower in the battery.
   * - DR-2
     - With the PMOS follower's well on VDD, body effect at a 0.75 V source raises \|Vgs\| at 100 uA to 0.71 V at ss -40 C and 0.75 V at sf -40 C. Node B must then sit at 40 mV and 1 mV. An NMOS-input error amplifier cannot pull its output below about 0.22 V there.
     - high
     - The PMOS follower and the battery PMOS each sit in an n-well tied to the device source. The error amplifier was given a PMOS input pair with an NMOS mirror load, which R4-2 later changed to an NMOS input pair with a PMOS load.
     - The test cell ``pfet_own_well`` (a pfet_01v8_lvt whose n-well ring is its source net) passes DRC, LVS and extraction in ``signoff run``, and ``tests/test_cells.py`` checks that its well covers the device and carries the source. The follower itself is not built yet, step 4.
   * - DR-3
     - The study asked for 50 mV of margin on every device with Z anywhere from 0.25 to 1.25 V, which no cascoded or regulated output can meet. At Z = 1.25 V the PMOS side carries 0.52 mA into 1 kOhm, and a two-device stack needs 0.48 V where 0.25 V is left. A simple mirror that fits gave Iz/Ix of 0.75 to 0.94.
     - high
     - The binding rows are held with Z from 0.5 to 1.0 V, with the load current that Z then carries. The 1 Vpp full scale became a measured figure, listed when unmet, and a DC sweep of Ix to plus and minus 0.5 mA is recorded at ss -40 C and sf -40 C. R2-1 tightens this fix.
     - ``make studies-topology``: the study's ``device_margin`` row is taken with Z held at 0.5, 0.75 and 1.0 V, and the specification's rows with Z into 1 kOhm. The full swing is the locked pair ``swing_gain_min`` and ``swing_gain_max``. See R2-1.
   * - DR-4
     - The constant-gm bias scales every gm with 1/R. At ss -40 C the res_xhigh_po resistor is about 1.37 times nominal, so IB falls to about 0.57 times nominal, the open-loop Rx rises to about 335 Ohm and the loop gain drops by a third. A loop gain of 3 set at tt then gives about 150 Ohm against the 100 Ohm limit. The plan also gave 110 Ohm open-loop at tt, where 167 to 240 Ohm is correct.
     - high
     - The Rx budget is taken from simulated gm at ss -40 C with that corner's resistor, and the loop gain at 1 MHz must be at least 4.5 there. The open-loop figure at tt was corrected to about 170 Ohm, and R4-4 later corrected it again to about 270 Ohm at 100 uA.
     - ``make studies-amp`` and ``make studies-topology``. The loop gain at 1 MHz is at least 5.55 with the chosen reference (ss 85 C, kit resistor model), and \|Vx/Ix\| at 1 MHz of the chosen candidate is at most 82.9 Ohm (ss 85 C, kit model) and 62.9 Ohm with the coefficient emulated. The figure on the extracted netlist is the locked ``x_resistance`` row, step 6.
   * - DR-5
     - The optimiser ran the plain tt, ss, ff, sf and fs model sections with nominal resistors and capacitors. Sign-off pairs ss with high and ff with low resistors and capacitors, and holds tt at 27 C. At ff 85 C the bias current differs by about 18 %, so the 2 % recheck either fails a good point or passes against a corner that sign-off does not run.
     - high
     - The optimiser reads its corners from ``signoff/ladcc.limits.toml`` and loads the same model sections as sign-off, with tt added at -40 C and 85 C. The recheck compares corner by corner.
     - Not built yet, step 5.
   * - DR-6
     - A halved Z-side mirror patched only in the Jinja2 template changes the schematic but not the GDS, which is drawn from ``sizing.json``. Sign-off simulates the extracted netlist, so ``current_gain`` still passes and LVS fails instead, which does not show the fault. A patch of ``sizing.json`` without a build changes nothing.
     - medium
     - The fault patches ``sizing.json`` for both devices that drive Z, and its build regenerates the netlist and the GDS. The mirror generator draws unequal finger counts in both directions (1:2 and 2:1).
     - Mirror ratios: ``tests/test_mirror.py`` (finger pattern and drawn units at 1:2 and 2:1), and the test cells ``mirror_n12`` (NMOS 1:2) and ``mirror_p21`` (PMOS 2:1) through DRC and LVS in ``signoff run``. The fault is not built yet, step 6.
   * - DR-7
     - The CI table added up to 22 minutes on 8 cores. DRC, LVS, extraction, the spec runs and the faults are about 136 core-minutes of parallel work, which is about 68 minutes on 2 cores and 73 minutes in all, past the 60 minute limit. The recheck and the Verilog-A comparison were missing from the table.
     - medium
     - The budget is stated for 2 cores with a target of 45 minutes. Transients are kept short, and ``make mc`` and the corner crossings run outside CI.
     - The CI time measured with ``taskset -c 0,1`` and ``signoff run -j 2``, recorded in the README (section "CI time"). It is measured again at every build step.
   * - DR-8
     - The Iz/Ix bandwidth budget counted only the mirror gates. With the native follower's drain and the junctions included, simple 1:1 mirrors gave 179 MHz at tt and 163 MHz at ss 85 C. A cascode of the same size brought this to 129 and 116 MHz, below the 150 MHz limit before extraction.
     - medium
     - The budget includes the follower drain and the cascode nodes, and the cascodes run at a higher current density than the mirrors. The schematic target is 190 MHz at ss 85 C and ss -40 C, which holds 20 % back for extraction.
     - ``make studies-topology``, bench ``current``: the chosen candidate's Iz/Ix bandwidth on the schematic is at least 240 MHz (fs 85 C, kit model) and 258 MHz with the coefficient emulated, above the 190 MHz target. The candidate has no cascodes. The figure after extraction is the locked ``current_bandwidth`` row, step 6.
   * - DR-9
     - The conveyor needs the native nfet_03v3_nvt (HVI, native implant and 3.3 V rules), a res_xhigh_po resistor and a cascoded mirror. No primitive or test cell drew them, so their first DRC and LVS would have come with the whole conveyor at the layout step.
     - medium
     - ``mos.py`` draws the native device, a resistor primitive draws res_xhigh_po and the mirror gets a cascode option. Each one has its own signed-off test cell before the conveyor is laid out.
     - Test cells ``native_follower`` (nfet_03v3_nvt, extracted by Magic under that name), ``mirror_ncas`` (cascoded 1:1 NMOS mirror) and ``res_xhigh70`` (res_xhigh_po serpentine) pass DRC, LVS and extraction in ``signoff run``. ``tests/test_resistance.py`` compares the extracted resistance with a hand calculation from the kit's model.
   * - DR-10
     - A 2.4 pF DAC of 2 um units, driven from Z through 1 kOhm, has a time constant of 2.7 ns. After a 10 ns sampling phase about 12 mV (3 LSB) of the previous 0.52 V step remains.
     - medium
     - The DAC uses units near the minimum size (about 0.7 pF in all). DAC settling, the comparator decision and the SAR register delay are budgeted together within one bit cycle.
     - Not built yet, step 8.
   * - R2-1
     - The 1 Vpp full scale (Z from 0.25 to 1.25 V, Ix of plus and minus 0.5 mA into 1 kOhm) is only a recorded figure, so a conveyor that clips at half scale passes every binding row. At ss -40 C, mirrors sized for 100 uA at 0.3 uA/um carry 1.5 uA/um at 0.5 mA and need \|Vgs_p\| of about 0.68 V. The native follower is then left 1.5 - 0.68 - 0.75 = 0.07 V where it needs 0.1 V. At Z = 1.25 V the output stack needs 0.48 V and has 0.25 V.
     - high
     - The full swing (Ix of plus and minus 0.5 mA with Z from 0.25 to 1.25 V) is an acceptance condition of the topology study. Iz/Ix over that range is gated by a project test on the extracted netlist at all nine corners. Where no candidate meets it, the shortfall is listed as an open item with the best figure reached.
     - The case holds. ``make studies`` runs ``doc/studies/r2_1_pmos_vgs.spice`` on a 333 um pfet_01v8_lvt diode, which needs \|Vgs\| of 0.65 V at ss -40 C and 0.69 V at sf -40 C for 0.5 mA (0.55 and 0.59 V at 100 uA), so the native follower keeps 0.10 V and 0.06 V. The topology study ran the full swing as its acceptance (``make studies-topology``, bench ``swing``), and no candidate reached a chord gain of 0.95 at -0.5 mA at every corner, so ``ladcc:spec:swing_gain_min`` stays open with its first attempt (0.881 for the chosen candidate). The conveyor's own rows are steps 4c and 6.
   * - R2-2
     - Start-up and loop stability are checked only on the schematic before sizing. No binding row detects a reference stuck at zero current, because the operating point finds the conducting state. Nor does one detect an unstable offset loop, because the AC analysis still gives a good Rx.
     - high
     - Start-up under a supply ramp and the phase margin of the offset loop (at least 55 degrees) are repeated on the final extracted netlist at all nine corners as gating project tests. Phase margin is also a constraint of the optimiser.
     - On the schematic, ``make studies-topology`` (candidate ``held``): start-up ratio 0.993 to 1.006 after both ramps, phase margin of the offset loop at least 65.5 degrees, checked against a probe at node A within 0.25 degrees at tt. On the extracted netlist, the locked rows ``startup`` and ``phase_margin`` (open until step 6), and the optimiser's constraint (open row ``unbuilt:optimiser``).
   * - R2-3
     - The figure ``rx_ohm`` is not defined as a magnitude. With the dominant pole at node A the X impedance at 1 MHz is mostly inductive, Zx = R0/(1 - jT). At ss -40 C with R0 = 335 Ohm and T = 1.6, the real part is 335/3.56 = 94 Ohm and passes, while the magnitude is 335/1.89 = 178 Ohm (reactance 151 Ohm, phase 58 degrees).
     - medium
     - ``rx_ohm`` is the magnitude of Vx/Ix at 1 MHz, in the port bench, the optimiser and the topology study alike.
     - The case holds. ``make studies`` runs ``doc/studies/r2_3_rx_definition.spice``, an ideal integrating loop with R0 = 335 Ohm and unity gain at 1.6 MHz, which gives 94.1 Ohm real part and 177.6 Ohm magnitude at 1 MHz. The sign-off bench ``ports`` takes the magnitude, and ``python -m ladcc.checks.benches`` compares it at tt with R0/(1 + T) from the X-stage operating point and the loop bench (43.76 against 43.60 Ohm, and 79.4 against 79.1 degrees of phase).

   * - R3-1
     - At sf -40 C the PMOS follower (150/0.35 um at 97 uA) needs 0.655 V of \|Vgs\|, so node B sits at 95 mV and the battery sink keeps 4 mV of margin. At Ix = +0.5 mA the amplifier output rails, the loop opens and Vx - Vy is 27.8 mV, while the chord gain still reads 0.952 and passes.
     - high
     - The X port is held over the swing by a locked row, now ``swing_x_resistance`` (see R4-3). The study scans every device, the battery and the bias included, and records the excursions of nodes A and B.
     - ``make studies-topology``, candidate ``held`` ("Conveyor topology study", section "Findings of the design review"). Node b rests at 0.150 V at sf -40 C with 108.5 mV of margin on the battery sink, falls to 0.030 V at +0.5 mA without railing the loop, and \|Vx/Ix\| at the four swing points stays at most 30.5 Ohm there and 71.0 Ohm at every corner. The margin over the swing is thin (R5-2) and stays open for the sizing of step 5. On the conveyor's netlist, ``signoff run`` holds ``swing_x_resistance`` on the schematic at 71.0 Ohm or less (ss 85 C).
   * - R3-2
     - At ff 85 C and fs 85 C the PMOS common-gate device of the held-drain input is out of saturation at rest by 94 and 153 mV (L = 0.7 um). Lowering the held Vds moves the mirror input out instead, and Iz/Ix reaches 1.089 at fs 85 C. One replica serves every corner, so no per-corner setting exists.
     - high
     - The replica tracks the mirror's \|Vgs\|. The study either sizes the top mirror for more \|Vgs\| than the held Vds plus both Vdsat values and the margins, or shows the rows held with the top mirror near diode-connected and lists the missed margin.
     - ``make studies-topology``, candidate ``held``, bench ``op``. Open and listed: the common-gate device XPCG has -39.9 mV (ff 85 C) and -75.6 mV (fs 85 C) of margin at rest and its replica -43.1 and -78.9 mV, while the mirror input keeps 114.4 and 71.9 mV and every row of the specification holds there. An earlier split of the held Vds moved the loss to the mirror input and raised Iz/Ix above 1.05 at ff 85 C and fs 85 C ("Conveyor topology study", candidate 2, section "Attempts", a run made outside the project).
   * - R3-3
     - The battery PMOS was a diode at about 0.65 V of Vds against the followers' 0.36 V, so DIBL skewed the class-AB ratio to 0.61 (sf -40 C), 0.69 (ss -40 C) and 1.27 (fs 85 C) times K IB.
     - medium
     - The battery PMOS drain is held at the bottom follower's drain voltage by a replica of the bottom held-drain loop. The study gates the X-stage current at 0.7 to 1.4 times K IB with the real reference.
     - ``make studies-topology``, candidate ``held``, bench ``op``: the X stage carries 0.960 to 1.045 times kx IB at the nine corners with the real reference (0.960 to 1.047 with the coefficient emulated).
   * - R3-4
     - With a 0.1 us ramp a PMOS-input amplifier conducts only above about 1.32 V (ss -40 C), and node A then slews about 0.7 V at about 6 V/us, so Idd read at the end of the ramp is 0.6 to 0.7 of its final value in a healthy circuit.
     - medium
     - The locked ``startup`` row reads the supply current 10 us after the ramp ends, over the operating point at full supply.
     - For the reference alone, ``make studies-bias`` (bench ``tr_start`` of ``doc/studies/bias/bias.toml``) reads the supply current 10 us after a 0.1 us and a 100 us ramp at the nine corners with both resistor models, and the ratio lies in 0.999 to 1.002 ("Bias reference"). For the whole conveyor on its schematic, ``make studies-topology`` (candidate ``held``, bench ``startup``) gives 0.993 to 1.006. The locked row on the conveyor's own netlist is step 4c (open row ``ladcc:spec:startup``).
   * - R4-1
     - The threshold-referenced reference is starved at -40 C. Its cascode keeps 1.5 - 0.998 - 0.481 = 21 mV of Vds at sf -40 C against a Vdsat of 284 mV, the sensing device carries 10 to 11 uA instead of IB, IB follows the supply at about 2 %/%, and the start-up device never releases.
     - high
     - The PMOS devices of the reference and every PMOS copy of its gate line are sized for \|Vgs\| of at most about 0.8 V and a Vdsat near 0.1 V at ss -40 C and sf -40 C. The study runs the reference at nine corners with a 5 % supply step and the margin of every bias device.
     - ``make studies-bias`` ("Bias reference"). The gate line of ``bias_tr`` needs at most 0.791 V of \|Vgs\| with 75 to 82 mV of Vdsat at ss -40 C and sf -40 C, and its feedback device keeps 232 to 256 mV of Vds against 56 to 60 mV of Vdsat there. The study's rows hold the least margin at 50 mV, the start-up current under 1 % of IB and the start-up ratio in 0.95 to 1.05 at every corner with both resistor models.
   * - R4-2
     - No Vy serves both the battery sink and a PMOS-input amplifier's tail at sf -40 C. The sink needs Vy of at least 0.81 V, which leaves the tail 0.07 V against the 0.28 V that a tail copied from the reference needs.
     - high
     - The error amplifier is NMOS-input with a PMOS mirror load, with its tail in weak inversion from a low-Vdsat copy. Node B gets room from a wide battery sink and a wider PMOS follower before Vy is raised.
     - ``make studies-amp`` ("Error amplifier"). The NMOS-input amplifier fed by ``bias_tr`` keeps at least 87.7 mV of tail margin at Vy = 0.75 V at every corner with both resistor models (least at fs -40 C), and 233 mV or more at Vy = 0.9 V with the ideal bias. The NMOS pair test cell ``pair_n2d`` passes DRC, LVS and extraction in ``signoff run``, but the pair chosen in the study (2.5/1 um fingers) still needs a cell of its own. Node B's room is shown in the topology study (R3-1, R5-2).
   * - R4-3
     - A 10 mV limit on the change of Vx - Vy over the swing fails a working loop. Node A moves 0.25 to 0.27 V over the swing and a single-stage amplifier of gain near 8 turns that into 16 to 34 mV, while the same loop holds \|Zx\| near 23 Ohm at 1 MHz.
     - high
     - The locked row is ``swing_x_resistance``, the largest \|Vx/Ix\| at 1 MHz around the four swing points, at most 100 Ohm. The change of Vx - Vy is printed and not gated.
     - ``make studies-topology``, candidate ``held``, bench ``swing``: \|Vx/Ix\| at 1 MHz at the four points is at most 71.0 Ohm and Vx - Vy changes by -2.4 to +4.9 mV, with node A between 0.433 and 0.995 V. On the conveyor's netlist the row is met on the schematic at nine corners, at most 71.0 Ohm (ss 85 C), and stays open for the layout (open row ``ladcc:spec:swing_x_resistance``).
   * - R4-4
     - The X-resistance budget gave 170 Ohm open-loop at 100 uA where 1/((21 + 16) /V x 100 uA) = 270 Ohm, and checked the corner of lowest IB instead of lowest gm (ss 85 C). With a loop gain of 3.7 there, Rx is about 71 Ohm.
     - low
     - The figure is corrected, and the budget is checked at ss 85 C with the resistor's temperature coefficient both dropped and emulated.
     - ``make studies-amp``, bench ``servo`` of ``doc/studies/amp/amp_real.toml`` ("Error amplifier", section "Bias reference"). At ss 85 C the simulated open-loop r0 is 386 Ohm (gm/Id of 13.9 /V for the native and 12.1 /V for the PMOS, below the plan's 21 and 16), the loop gain at 1 MHz is 5.55 with the kit's resistor model and 6.40 with the coefficient emulated, and \|Zx\| is 68.3 and 59.4 Ohm. The budget on the conveyor itself is for steps 4b and 5.
   * - R5-1
     - The output resistance at Z of the chosen candidate is 9.6 kOhm (ff -40 C) to 16.5 kOhm (ss 85 C), against the 40 kOhm of "LADCC architecture", "Budgets", paragraph "Iz/Ix accuracy". Iz/Ix at 100 kHz reads 0.974 to 1.034 with 1 kOhm at Z only because a 7 to 11 % small-signal over-copy of the mirrors (outputs near 0.75 V of Vds, inputs held at 0.25 to 0.49 V) cancels a 6 to 9 % loss into Rz. Into a short it is 1.068 to 1.107, and with 2 kOhm 0.890 to 0.970, below 0.95 at five corners.
     - medium
     - The locked rows are defined with 1 kOhm at Z and hold. The sizing of step 5 adds Rz of at least 40 kOhm at 100 kHz as a constraint and removes the over-copy rather than balancing it against Rz.
     - ``make studies-topology``, bench ``ports`` (``rz_kohm`` in the candidate's port table). The constraint lands with the optimiser (open row ``unbuilt:optimiser``).
   * - R5-2
     - At sf -40 C and +0.5 mA node b sits at 30 mV, the battery sink XNSINK is in triode (-11 mV) and carries 22.6 uA instead of about 34 uA, and XNBCG keeps 35 mV. At +0.6 mA XNBCG is at -6 mV, and at +0.7 mA the battery collapses (q at 27 mV, b at 0 V, node A from 0.608 to 0.410 V). With Vy = 0.75 V the collapse comes at +0.4 mA, where Vx - Vy moves to +21.5 mV. The margins of R3-1 were quoted at rest.
     - medium
     - The conveyor runs at Vy = 0.8 V, which the plan allows, and the benches of step 4c take Y at 0.8 V. The sizing of step 5 holds the least margin of the battery devices at 50 mV over the four swing points at ss -40 C and sf -40 C. R3-1 is open until then.
     - ``make studies-topology``, bench ``swing`` (``least_margin_p050`` and the swing margin tables of candidate ``held``). The constraint lands with the optimiser (open row ``unbuilt:optimiser``).
   * - R5-3
     - At fs 85 C and -0.5 mA node q reaches 1.423 V, XPLOADQ is 69 mV out of saturation (-16 mV already at -0.25 mA), XPREP carries 1.10 IB instead of IB, and the battery loop's DC gain falls from 28.9 to 9.1 dB. XPOUT is at -30 mV there.
     - low
     - Listed for the sizing of step 5, with the margin over the swing as in R5-2. The candidate's description now says that XPREP carries IB at rest.
     - ``make studies-topology``, bench ``swing`` (``least_margin_m050`` of candidate ``held`` at fs 85 C).
   * - R5-4
     - The multi-finger devices of ``bias_tr`` had ``m`` without ``mult``, so the kit gave all fingers of a device one mismatch draw. Over 40 samples at tt the sigma of the X-stage current ratio read 5.4 % instead of 3.4 %, and of the supply current 26.5 uA instead of 12.6 uA. The Y-to-X offset was unaffected (1.68 against 1.66 mV).
     - low
     - ``bias_tr`` and ``bias_cgm`` now set ``mult`` equal to ``m`` on every multi-finger device, as the amplifier does. The Jinja2 netlist of step 4c must do the same.
     - The netlists in ``doc/studies/bias/``. No figure of the studies changes, because mismatch is off in every run but the amplifier's offset bench. The conveyor's Jinja2 netlist sets ``mult`` equal to ``m`` on every multi-finger kit device, and a test of the renderer holds it to that. With it the offset sigma over 40 samples at tt is 1.66 mV on the schematic.
   * - R5-5
     - THD at 4 MHz and 0.5 Vpp at Z is -37.7 dB at sf -40 C (HD2 1.2 %), -38.9 dB at ss -40 C and -39.4 dB at sf 85 C, against the -40 dB of the stretch row, and -41.2 dB at tt, in the reviewer's own decks.
     - low
     - The row is stretch. It stays listed, and the THD bench of step 4d measures it.
     - The ``thd`` bench of step 4d: on the Z-tracking conveyor's schematic -39.2 dB at sf -40 C and -39.8 dB at ss -40 C, -39.2 to -47.2 dB over the nine corners (open row ``stretch:thd``).
   * - R6-1
     - The selector's offset is the tracked mirror's copy error. The probe's selector devices were single 10/0.5 um fingers fed from differences of the nb and pb lines, so a 1 % line error became a 5 to 6 % imbalance, and sigma(nd - V(Z)) was about 9.3 mV and sigma(pd - V(Z)) 12.6 mV, about 1.9 % of chord gain per sigma at the hot corners.
     - high
     - Every selector device has 4 fingers at L = 1 um. The diode of each selector is fed by a copy of the followers' own current (XSFD to XSFEED, XTFD to XTSINK), so no difference of the nb and pb lines sets it, and each replica runs at its common-gate device's density. The common-centroid rows are for the layout of step 6, and the optimiser holds the chord gains with 3 sigma of selector offset at 0.96 in step 5b.
     - ``make studies-topology``, tables ``track-mc`` and ``track-offset`` ("Conveyor topology study", candidate 4). Over 40 samples the sigma of nd - V(Z) is 3.2 to 3.8 mV and of pd - V(Z) 3.8 to 4.1 mV. With 3 sigma at the Z gates the least chord gain is 0.954 at ff 85 C and 0.951 at fs 85 C. Open for the optimiser (``unbuilt:optimiser``) and the layout (``unbuilt:layout``).
   * - R6-2
     - The probe point missed the optimiser's margins (least chord gain 0.954 against 0.96, 238 MHz at fs 85 C without junctions), ran no phase margin, start-up, mismatch, noise or THD, and held Iz/Ix at 100 kHz without margin.
     - high
     - The study runs every bench at nine corners with both resistor models, the bandwidth also with the drawn junction areas, and mismatch at six corners. The margins stay with the optimiser.
     - ``make studies-topology``, candidate ``track``: least chord gain 0.960 (0.964 emulated), 230 MHz at fs 85 C (236 MHz with junction areas, table ``track-junctions``), phase margin 65.5 degrees, start-up 0.986 to 1.011, Iz/Ix 0.985 to 1.045 with 800 to 1250 Ohm (table ``track-load``), outside the optimiser's 0.96 to 1.04 at ss -40 C. Sign-off holds the locked rows on the conveyor's schematic. The margins are open for ``unbuilt:optimiser``.
   * - R6-3
     - Returning the hold current carries the pb line's own noise into Z through more units, about 19 pA/rtHz at X in all.
     - medium
     - The pb line's reference branch (XNFEED, XPDIODE) carries 16 units instead of 4. The bench check's hand noise sum counts the return sources and the pb line at the gain of its two copies at the mirror inputs (T-4).
     - ``make studies-topology``, tables ``track-noise`` and ``track-pb4``: 14.0 to 17.6 pA/rtHz at 1 MHz, against 18.6 to 23.7 with the branch at 4 units. ``tests/test_benches.py`` compares the bench with the hand sum at tt (15.9 against 14.4 pA/rtHz). The stretch row stays open (``stretch:x_noise``).
   * - R6-4
     - A 2 % recheck cannot pass on figures near zero or on figures that no sign-off deck measures, and the CI table ran it at tt only.
     - medium
     - The recheck of step 5b takes 2 % of the larger of the value and 2 % of the row's limit, names the figures it compares and runs at nine corners.
     - Not built yet, step 5b (``unbuilt:optimiser_recheck``).
   * - R6-5
     - The CI estimate gave 55 to 60 minutes once 17 or 18 cells and the recheck are in.
     - medium
     - Partly declined: the estimate, not the flow, was far off. The CI time is measured at the end of each build step on two cores.
     - The README's section "CI time", measured on a clean clone of this step on two cores.
   * - T-1
     - Under mismatch the chord gain fails at the cold corners, which the plan's screen at ff and fs 85 C never runs: at sf -40 C the chord at -0.5 mA had a minimum of 0.948 over 40 samples, and at ss -40 C the one at +0.25 mA reached 1.046. At -40 C the mirror pairs dominate the spread, and the top mirror's narrowing raised their share.
     - high
     - The study runs ``swing_mc`` at ss, sf and ff -40 C as well. The mirrors' area and the centring of the nominal chord gain are for the optimiser, with the spread at the cold corners as a constraint.
     - ``make studies-topology``, table ``track-mc``: sample 39 of 40 gives 0.946 at sf and ff -40 C and 0.950 at ss -40 C. Open for ``unbuilt:optimiser``, and named in the pending reason of ``ladcc:spec:swing_gain_min``.
   * - T-2
     - With 1.25 kOhm at Z and its 1 Vpp current of plus and minus 0.4 mA the nominal chord gain was 0.957 at sf -40 C, and 11 of 40 mismatch samples fell below 0.95. With 0.8 kOhm the chord at +0.25 mA was 1.035.
     - medium
     - The study's bench ``swing_load`` gives the chord gains at the 1 Vpp currents of 800 and 1250 Ohm. The locked row is defined with 1 kOhm. The rest over-copy that sets this case is for the optimiser.
     - ``make studies-topology``, table ``track-swing_load``: 0.966 to 1.021 with 800 Ohm and 0.950 to 1.009 with 1250 Ohm (0.9495 at ff -40 C). Open, listed in the candidate's misses.
   * - T-3
     - Where the top mirror tracks, the path from Z to t and vcp rolls off at some tens of MHz: at -0.5 mA the Iz/Ix bandwidth was 27 MHz and the transimpedance bandwidth 26 MHz at fs 85 C, against 250 MHz at rest.
     - medium
     - The study's bench ``swing_ac`` gives both bandwidths at the four swing points. A faster selector and vcp line are for the sizing. No locked row is taken at the swing points.
     - ``make studies-topology``, table ``track-swing_ac``: 27 and 26 MHz at fs 85 C and -0.5 mA, at least 289 and 110 MHz at +0.5 mA. Open for ``unbuilt:optimiser``.
   * - T-4
     - The returned hold currents no longer cancel at Z: the rest current at Z carries twice the difference of 12 nb and 12 pb units, and XNIN carries 7 to 13 % more than XPFOL. The pb line reaches Z through 24 units (XPLOADN and XPRETP), 57 to 59 % of the noise power with the branch at 4 units.
     - low
     - The pb branch at 16 units (R6-3). The bench check's noise sum counts XPRETP and XNRETN and the pb line at (gm(XPLOADN) + gm(XPRETP))/gm(XPDIODE). The rest current at Z is printed by ``swing_mc``. Filtering pb at the hold and return sources was not done.
     - ``tests/test_benches.py`` (hand sum with eight direct devices) and table ``track-mc`` (sigma of the rest current 2.6 to 3.9 uA, means of -6.1 to 3.1 uA). Noise open (``stretch:x_noise``).
   * - T-5
     - XPCG leaves saturation over the positive half of the swing at every corner (-100 mV at tt at +0.5 mA, -340 mV at fs 85 C), and bd sits 48 to 69 mV below pd because XNBCG runs at four times XTR's density. No row fails.
     - low
     - Listed for the sizing, where XNBCG's density and the return units are parameters. The same bd drop took part in the latch that the low limit removed (below).
     - ``make studies-topology``, table ``track-hot`` (margins at rest). The margins over the swing are not tabulated. Open for ``unbuilt:optimiser``.
   * - U-1
     - Over 30 samples the chord gain at -0.5 mA fell below 0.95 in 2 samples at ff -40 C (minimum 0.947, mean - 3 sigma 0.938) and at sf -40 C (0.944). The top mirror's copy ratio (sigma 1.04 %) carries most of it, the selector chain less (0.0009 of chord gain per mV at ff -40 C).
     - medium
     - As T-1. The optimiser gates mean - 3 sigma of the swing Monte Carlo at the four -40 C corners, and sizes the top mirror's area or raises the nominal least chord gain.
     - Table ``track-mc`` (as T-1). Open for ``unbuilt:optimiser``.
   * - U-2
     - Iz/Ix with 0.8 kOhm at Z read 1.051 at ss -40 C with the resistor coefficient emulated (1.049 at sf -40 C), with the ceiling at 0.35 V.
     - medium
     - The ceiling went back to 0.4 V, which lowers the bottom mirror's rest over-copy. The emulated cold corners belong to each trial of the optimiser.
     - ``make studies-topology``, table ``track-load``: at most 1.045 (ss -40 C, 800 Ohm, coefficient emulated). Sign-off holds ``current_gain_load`` on the schematic at 0.985 to 1.034.
   * - U-3
     - THD at 0.5 Vpp and 4 MHz is -39.3 dB at ss -40 C and -38.8 dB at sf -40 C, because the band between the ceiling and the floor is not tracked, and -36.8 to -39.3 dB at 1 Vpp. The bandwidth at -0.5 mA is 28 MHz at fs 85 C.
     - low
     - The THD row is stretch and stays listed with its figures. The bandwidth at the swing points is T-3.
     - Tables ``track-thd`` and ``track-swing_ac``. Open (``stretch:thd``).
   * - U-4
     - The plan's text did not match the circuit: the divider taps read 1.106, 0.369 and 0.171 V at tt, XTL holds u at 0.115 to 0.156 V in overload, XPCG leaves saturation over the swing at seven corners, XPLOADN exceeds XNRETN by 5.9 to 12.8 uA because a pb unit is 17 % above an nb unit, and the supply current is 0.566 to 0.829 mA.
     - low
     - The study's text gives the measured taps and margins, and says that the return sources leave the rest current at Z to the difference of the two lines.
     - "Conveyor topology study", candidate 4, sections "Floor, ceiling and low limit" and "Misses", tables ``track-nodes``, ``track-hot`` and ``track-mc``.

The review of the changed plan found sound: the tracking of the held-drain replicas at rest (nd - nr within 1.6 mV, pd - bd within 19 mV), the battery loop (at least 75.8 degrees of phase margin with unity gain at 20 to 48 MHz at every corner, both resistor models and the five swing points, also with 1 kOhm and 0.5 pF at Z and 5 kOhm with 10 pF at X), the offset loop at node A (65.9 degrees at ff 85 C at rest, at least 58.4 degrees over the swing), a source of 2 to 5 kOhm and 2 to 10 pF at X (at least 55.2 degrees, with 1.1 dB of peaking at ff 85 C for 10 pF, above the 1 dB row that is defined with an ideal source), start-up from 22 forced nodes and from ramps of 0.1 to 100 us (0.993 to 1.006), the supply current (0.55 to 0.84 mA) and the bandwidths with an estimate of the missing junction areas (208 MHz and 152 MHz at fs 85 C).

The reviews of the built Z-tracking hold found sound: no second state or latch in transients with overloads of plus and minus 0.1 and 1 mA into 1 kOhm, 20 kOhm and 1 GOhm at nine corners, and of 30 to 60 uA into 20 and 100 kOhm with 0.1 and 10 us ramps, each back within 0.01 mV (on the point with the low limit), and five sets of initial conditions settling to one state on the point without it. They also found sound the up and down sweeps of Ix over plus and minus 0.6 mA into 1 kOhm (within 57 nA), settling to 1 % within 19 ns after steps of 0.5 mA, start-up with both ramps and with Z open, the selector currents of about 10 uA per side, a hold-chain offset sigma of 3.5 to 4.9 mV against a hand estimate of 4.2 and 4.7 mV, the low limit's effect inside the specified swing (u moved by at most 4.3 mV, the chord gain by at most 0.0024), and the nominal locked rows at nine corners with both resistor models.

The reviews found the rest of the plan sound. This includes the CCII+ sign convention of the mirrors, the gate-voltage table (reproduced within 10 mV), the offset scaling with area against the PDK mismatch coefficients and the noise estimate of 11 to 12 pA/rtHz. It also includes the 318 MHz load pole behind the 20 MHz transimpedance row, the loop polarity outside the amplifier's input range, the damped R-L impedance at X, the mismatch models of all three device types, the LVS and DRC faults, and the kT/C and MIM matching arithmetic of the SAR ADC.
