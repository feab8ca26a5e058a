Error amplifier
===============

The error amplifier closes the conveyor's offset loop. It compares X with Y and drives node A, the gate of the native follower, so that Vx follows Vy ("LADCC architecture", section "Conveyor", item 3 of "Topology"). It is a single-stage transconductance amplifier with an NMOS input pair, a PMOS mirror load and a MIM capacitor at the output, which sets the dominant pole of the loop. The tail current is a copy of the reference current IB. The cell ``amp`` in ``doc/studies/amp/amp.spice`` holds kit devices only and is the fragment that build step 4b places in the conveyor.

The input pair is NMOS because a PMOS pair has no tail room at sf -40 C (R4-2 in "Design review of the architecture", section "Third round").

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Conveyor node
     - Function
   * - INP
     - Y
     - non-inverting input
   * - INN
     - X
     - inverting input
   * - OUT
     - A
     - output, gate of the native follower and of its battery replica
   * - VDD
     - VDD
     - 1.5 V supply
   * - VSS
     - VSS
     - ground and substrate
   * - IBIAS
     - 
     - bias input, a copy of IB sunk into the amplifier (30 to 50 uA over the corners, 40 uA at tt)

Devices
-------

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - W/L per finger (um)
     - Fingers
     - Function
   * - XDIODE
     - nfet_01v8_lvt
     - 5/0.5
     - 16
     - bias diode on IBIAS
   * - XTAIL
     - nfet_01v8_lvt
     - 5/0.5
     - 8
     - tail, half of the diode's width
   * - XINP, XINN
     - nfet_01v8_lvt
     - 2.5/1
     - 8 each
     - input pair, 20 um2 of gate per device
   * - XLOADIN, XLOADOUT
     - pfet_01v8_lvt
     - 8/5
     - 4 each
     - mirror load, 160 um2 of gate per device
   * - XPOLE
     - cap_mim_m3_1
     - 30 by 19
     - 3
     - 3.46 pF at the nominal capacitor corner, from OUT to VSS

The pair has 20 um2 of gate per device, the area that the offset budget asks for ("LADCC architecture", "Budgets", paragraph "Offset"). Its length is 1 um, not the 0.5 um of the plan. An earlier sizing with L = 0.5 um had so little Vgs at ff 85 C and sf 85 C that the output range ended above the 0.49 V that node A reaches (that sizing is not part of ``make studies-amp``). The longer and narrower fingers raise Vgs, which lowers the pair's common source and the floor of the output. The cost is tail room at the cold corners, which keeps at least 108 mV (see below).

The load is long so that its share of the offset stays under a third of the pair's, and its W/L of 6.4 keeps its Vdsat low enough for the output to reach 1.08 V at every corner. The diode and the tail are short and wide, so the tail runs in weak inversion at the cold corners (Vgs - Vth of -34 mV at ss -40 C and sf -40 C with 30 uA) and near the edge of moderate inversion at the hot ones (+16 mV at ss 85 C with 50 uA).

The capacitor is sized for the loop gain at 1 MHz at ss 85 C. It follows the capacitor corner of sign-off, high at ss and low at ff. Its 1710 um2 of MIM may be placed above the amplifier's devices.

Every multi-finger device sets ``mult`` equal to ``m``. The kit divides a device's threshold mismatch by the square root of W L mult, and ``m`` does not enter that expression, so a schematic with ``m`` alone gives all fingers one draw and overstates the offset sigma by the square root of the finger count.

Normal operation
----------------

IBIAS takes the reference's copy of IB. The tail carries 0.41 to 0.47 times IB rather than half, because its Vds is lower than the diode's. The amplifier then draws 12.4 to 23.6 uA from VDD, and 42.4 to 73.6 uA with the bias copy included.

The single stage gives 34.6 to 37.2 dB of DC gain with the output anywhere from 0.49 to 1.0 V at Vy = 0.75 V. That gain moves Vx - Vy by 4 to 5 mV over the swing, where node A moves by about 0.27 V, and this change is printed and not gated (R4-3). The X resistance at 1 MHz depends on the loop gain at that frequency, which is set by the pair's gm and the capacitor and not by the DC gain. A second stage would add a pole and its own compensation inside a loop that already carries the follower, and its output would need headroom that a 1.5 V supply does not leave. The amplifier therefore stays single-stage.

The loop gain at 1 MHz is 5.93 to 10.0 over the corners and 7.63 to 7.68 at ss 85 C. The unity-gain frequency with the load at A is 5.4 to 7.9 MHz, and the phase margin in unity feedback is 68.6 to 75.0 degrees. The mirror pole lies near the unity-gain frequency, but half of the signal bypasses it, so it acts as a pole-zero pair with the zero at twice the pole and costs at most about 20 degrees.

As a hand check at tt with the output at 0.75 V, the operating point gives gm = 181 uS and gds = 2.41 uS for XINN and gds = 0.20 uS for XLOADOUT, so the DC gain is 181/(2.41 + 0.20) = 69, or 36.8 dB, against 36.8 dB simulated. With 3.46 pF and the 68 fF load the loop gain at 1 MHz is 181 uS/(2 pi x 1 MHz x 3.53 pF) = 8.2, against 7.94 simulated. The mirror pole (gm = 70 uS of XLOADOUT on about 1.8 pF for the two load gates of 160 um2) is near 6 MHz, which moves the unity-gain frequency from the 8.2 MHz of a single pole to about 6.5 MHz with about 19 degrees of extra lag, against 6.67 MHz and 70.8 degrees simulated.

Testbenches
-----------

The benches are run by ``signoff sim doc/studies/amp/amp.toml`` on the schematic at the nine corners of the specification. Each takes its supply from ``{vdd}``, Y from ``{vy}`` and the bias from ``{ib}``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Configuration
     - Figures
   * - ``servo``
     - Loop broken at INN, with the AC stimulus on INN and Y on both inputs. A servo with a time constant of 1e9 s moves INP until OUT sits at ``{vout}``, so the AC run sees the open loop. The node-A load is in place.
     - ``gain_db`` (DC gain), ``ugf_mhz``, ``pm_deg`` (180 degrees plus the unwrapped phase at the unity crossing of T = -Vout/Vinn), ``gain_1meg`` (\|T\| at 1 MHz), ``tail_mv`` (Vds - Vdsat of XTAIL), ``tail_vov_mv`` (Vgs - Vth of XTAIL), ``idd_ua`` (the amplifier's VDD pin), ``total_ua`` (with the bias copy), ``load_ff`` (node-A load at 1 MHz), ``offset_mv`` (Vinn - Vinp, the Y-to-X offset that holds the output), ``load_share`` and ``sigma_mv`` (see Offset), the gm and gds of XINN and XLOADOUT, and the budget figures (see X-resistance budget)
   * - ``range``
     - Open-loop DC sweep of INP - INN over plus and minus 40 mV in 20 uV steps, INN at Y, node-A load in place
     - ``peak_db`` (peak of dVout/dVin), ``out_low_v`` and ``out_high_v`` (the outputs where that gain falls 3 dB below its peak)
   * - ``offset``
     - Unity feedback (OUT on INN), INP at Y, node-A load in place
     - ``offset_mv`` (Vout - Vy)

The node-A load is the X-stage native follower (nfet_03v3_nvt, 40/0.5 um in 8 fingers, 2.5 IB) and its battery replica (16/0.5 um in 4 fingers, IB), each with its drain held 0.35 V above its source and the source taken to AC ground by 1 uF. That is the largest gate capacitance the two can present, 67 to 71 fF at 1 MHz. The follower currents follow the bias, so the load corresponds to an X stage of 100 uA at tt.

The bias is an ideal current at the value that the threshold-referenced reference is expected to give at each corner: 30 uA at the four cold corners, 40 uA at tt and 50 uA at the four hot corners. A separate run sweeps 30, 40 and 50 uA at ss -40 C, sf -40 C and ss 85 C, the corners that decide the tail margin and the X resistance.

Results
-------

Every figure below comes from ``make studies-amp``, which writes the generated file that follows. Its first line names the commit that produced it. The rows are named by corner, bias current, output voltage and Vy.

.. list-table:: Summary at Vy = 0.75 V over the nine corners (make studies-amp)
   :header-rows: 1

   * - Figure
     - Requirement
     - Result
   * - DC gain, output 0.49 to 1.0 V
     - 
     - 34.6 to 37.2 dB
   * - unity-gain frequency with the node-A load
     - 
     - 5.4 to 7.9 MHz
   * - phase margin in unity feedback
     - at least 55 degrees, the locked row of the whole offset loop
     - 68.6 to 75.0 degrees
   * - loop gain at 1 MHz at ss 85 C
     - at least 3.7 to 4.5
     - 7.63 to 7.68
   * - output range within 3 dB of the peak gain
     - 0.49 to 1.0 V
     - lower edge 0.328 to 0.476 V, upper edge 1.083 to 1.244 V
   * - tail margin Vds - Vdsat
     - at least 50 mV, the device margin of the topology study
     - 108.6 to 177.2 mV (233 to 304 mV at Vy = 0.9 V)
   * - supply current
     - 
     - 12.4 to 23.6 uA, 42.4 to 73.6 uA with the bias copy
   * - input offset sigma at tt, 40 samples
     - the share of the conveyor's 5 mV
     - 1.52 mV
   * - load share of the offset
     - under a third of the pair's
     - 0.24 to 0.33

.. include:: amp_tables.rst

Offset
------

The Y-to-X offset of the conveyor is the amplifier's own input offset, and its sigma must stay below the specification's 5 mV for the whole conveyor. The sigma over 40 fixed-seed mismatch samples at tt is 1.52 mV::

   signoff sim doc/studies/amp/amp.toml offset --schematic --corner tt --samples 40 --at ib=40u --at vy=0.75 --out build/studies/amp/offset -j 4

The ``servo`` bench estimates the same sigma from the kit's threshold matching constants at the operating point. The pair alone contributes 5.456 mV um divided by the square root of 20 um2, times the square root of 2, which is 1.73 mV. The load adds its own threshold spread times gm of the load over gm of the pair. The estimate is 1.79 mV at tt, and the load's share is 0.27 of the pair's at tt and at most 0.33 at sf -40 C. The 40-sample figure lies about 15 % below the estimate, which is within the spread of a sigma taken from 40 samples (about 11 % for one standard deviation).

The systematic offset at tt is +4.4, +0.5 and -3.1 mV with the output at 0.49, 0.75 and 1.0 V. It is the output's distance from the mirror node divided by the DC gain and does not enter the sigma.

X-resistance budget
-------------------

With the loop closed the X resistance is the open-loop value divided by one plus the loop gain, \|Zx\| = r0/\|1 + T\| at 1 MHz, where r0 = 1/(gm_n + gm_p) ("LADCC architecture", "Budgets", paragraph "X resistance"). The ``servo`` bench takes gm from an operating point of a native follower of 40/0.5 um and a pfet_01v8_lvt follower of 150/0.35 um in its own well, each at 100 uA with its source at Vy and 0.35 V of Vds (``native_gm_ms``, ``native_gmb_ms``, ``pmos_gm_ms``, ``r0_ohm``, and node A as the native's gate voltage ``a_v``). It takes T at 1 MHz from the same run and prints \|Zx\| as ``rx_ohm``. The magnitude is taken with the complex T.

.. list-table:: X resistance at ss 85 C, output at 0.75 V (make studies-amp, bench servo, spread run)
   :header-rows: 1

   * - Bias
     - r0
     - T at 1 MHz
     - \|Zx\| at 1 MHz
     - \|Zx\| with the plan's 270 Ohm
   * - 30 uA
     - 385.7 Ohm
     - 5.05
     - 75.0 Ohm
     - 52.5 Ohm
   * - 40 uA
     - 385.7 Ohm
     - 6.42
     - 59.2 Ohm
     - 41.5 Ohm
   * - 50 uA, the expected value
     - 385.7 Ohm
     - 7.68
     - 49.6 Ohm
     - 34.7 Ohm

Every case is below the specification's 100 Ohm, and the loop gain stays above 4.5 over the whole bias spread. The largest \|Zx\| at the expected bias over all nine corners and output points is 49.8 Ohm, at ss 85 C.

The simulated r0 is higher than the plan's 270 Ohm. At 100 uA the native follower reaches gm/Id of 16.2 /V and the PMOS follower 13.0 /V at tt (13.9 and 12.1 /V at ss 85 C), against the 21 and 16 /V of the plan, which gives 342 Ohm at tt and 386 Ohm at ss 85 C. The highest r0 is at fs 85 C (401 Ohm), where the loop gain is 8.57 and \|Zx\| is 46.3 Ohm.

The budget leaves out the native's body transconductance and assumes that node B follows A exactly. The body term (0.10 mS at ss 85 C) adds to the conductance at X and can only lower \|Zx\|.

With the ideal bias the kit's res_xhigh_po model and the emulated temperature coefficient give the same figures. The runs with the chosen reference below take the reference's spread in with both resistor models.

Bias reference
--------------

The ideal current is the subcircuit ``amp_bias`` (ports IBIAS, VDD, VSS) in ``doc/studies/amp/bias_ideal.spice``, a current source of ``{ib}`` from VDD into IBIAS. Every bench instantiates it as ``xbias ibias vdd 0 amp_bias rtc={rtc}``. The ideal source ignores ``rtc``, so the ideal runs pass ``--at rtc=1``.

``doc/studies/amp/amp_real.toml`` runs the ``servo`` bench with ``amp_bias`` taken from ``doc/studies/amp/bias_real.spice``, where the first output of ``bias_tr`` ("Bias reference", "Bias reference") feeds IBIAS and its second output a spare diode. ``rtc`` then scales the length of the reference's resistor, once at 1 (the kit's model) and once at the emulated factor of each corner's temperature. The benches keep ``{ib}`` at 30, 40 or 50 uA for the node-A load, which stands for the X-stage current. The last two tables of the generated file hold these runs.

.. list-table:: Amplifier fed by bias_tr, output at 0.49 to 1.0 V, Vy = 0.75 V (make studies-amp, amp_real.toml)
   :header-rows: 1

   * - Figure
     - Kit resistor model
     - Coefficient emulated
   * - loop gain at 1 MHz, least (corner)
     - 5.55 (ss 85 C)
     - 6.38 (ss -40 C)
   * - \|Zx\| at 1 MHz, largest (corner)
     - 68.3 Ohm (ss 85 C)
     - 59.4 Ohm (ss 85 C)
   * - phase margin in unity feedback
     - 68.9 to 73.8 degrees
     - 68.5 to 74.6 degrees
   * - tail margin, least (corner)
     - 87.7 mV (fs -40 C)
     - 95.6 mV (fs -40 C)
   * - supply current with the reference, largest
     - 218 uA (ff -40 C)
     - 219 uA (ff 85 C)

The reference gives the amplifier less current at ss 85 C with the kit's flat resistor (33.3 uA) than with the coefficient emulated (39.6 uA), so that corner sets the least loop gain as sign-off sees it. \|Zx\| then stays at most 68.3 Ohm against the specification's 100 Ohm, and the loop gain at 1 MHz at or above 5.5, above the 4.5 that finding DR-4 of "Design review of the architecture" asks for. At fs -40 C the reference gives 46.6 uA instead of the 30 uA assumed for the cold corners, which narrows the tail margin to 87.7 mV, still above the 50 mV gate.

Misses and limits
-----------------

No gate is missed at the expected bias or over the bias spread. The following points are close to a limit or lie outside what this study covers.

* At Vy = 0.9 V the lower edge of the output range rises to 0.449 to 0.600 V. With the output held at 0.49 V the DC gain then falls to 21.3 dB at ff 85 C and 19.4 dB at sf 85 C, while the loop gain at 1 MHz stays at 7.15 and 6.02. Node A sits at 0.74 to 0.99 V at rest with Vy = 0.9 V (``a_v``), so it reaches the edge only if the swing pulls it more than 0.16 V (ff 85 C) or 0.14 V (sf 85 C) below rest. Step 4b must confirm this with the real X stage.
* The output range at Vy = 0.75 V clears 0.49 V by 14 mV at sf 85 C.
* With the chosen reference the tail margin is least at fs -40 C, 87.7 mV with the kit's resistor model.
* The pair test cell ``pair_n2d`` is drawn with 5/0.5 um fingers, so the pair chosen here (2.5/1 um) needs its own cell before the conveyor layout.
* The phase margin is that of the amplifier with the node-A load. The follower and the X node add phase in the conveyor's loop, and the locked ``phase_margin`` row judges that loop.
* Offset sigma comes from 40 samples only, as the locked row takes it.
