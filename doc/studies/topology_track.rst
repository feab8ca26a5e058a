Candidate 4: Z-tracking hold
----------------------------

Candidate ``track`` (``doc/studies/topology/ccii_track.spice``) is candidate ``held`` with the Z-tracking hold of "LADCC architecture", section "Conveyor", item 5 of "Topology". The held drain of each mirror input follows Z wherever the followers' headroom allows, nd = max(V(Z), fl) at the top and pd = min(V(Z), cl) at the bottom, so the input and output of the mirror that carries the large current see the same Vds. Between the floor fl and the ceiling cl neither mirror tracks, and the rest point is that of a fixed hold. The X stage, the battery and its replicas, the error amplifier and the reference are those of ``held``, at Vy = 0.8 V and kx = 8/3.

The top selector, with the bottom one its mirror image in the other device type::

   VDD --+---------------+--------------+
         |               |              |
       XSFD (diode)    XSFEED         (gate vcp of XPCG, XPRCG)
         |               |              |
         fd              t ---- XSR ---- vcp
         |               |   (diode)    |
    XSZ (gate Z)       XSD (diode)    XSRSINK
    XSF (gate fl)        |            to VSS
         |               |
         +----- st ------+
                 |
              XSSINK to VSS

XSZ and XSF share the source st, so st sits one Vgs below the higher of V(Z) and fl, and the diode XSD goes back up by the same Vgs to t. XSFEED copies the followers' current from XSFD, so XSD carries what the winning follower carries (10 uA each) whatever the ratio of the nb and pb lines, and the followers run at about the diode's Vds. XSR is a replica of XPCG at its current density, so vcp = t - \|Vgs\| and XPCG holds nd at t. Z sees only the gates of XSZ and XTZ. The native replica's drain nr follows the same vcp through XPRCG, and the battery PMOS's drain bd follows vcn through XNBCG, so the battery keeps matching the X stage while nd and pd move.

.. list-table:: Devices of ``ccii_core`` that differ from candidate ``held`` (fragments ``bias_tr`` and ``amp`` not listed)
   :header-rows: 1

   * - Instance
     - Device
     - W/L per finger (um)
     - Fingers
     - Function
   * - XPIN, XPOUT
     - pfet_01v8_lvt
     - 10/0.7
     - 16 each
     - top mirror, two thirds of ``held``'s
   * - XPRETP
     - pfet_01v8_lvt
     - 10/1
     - 12
     - returns the hold current of XNLOADP at nd
   * - XNCG
     - nfet_01v8_lvt
     - 5/0.7
     - 12
     - bottom common-gate device, four times ``held``'s width for a lower Vdsat
   * - XNRETN
     - nfet_01v8_lvt
     - 10/0.5
     - 12
     - returns the hold current of XPLOADN at pd
   * - XRFA, XRFB, XRFC, XRFD
     - res_xhigh_po_1p41
     - 12.8, 22.4, 8 and 4.8 um long
     -
     - divider for the floor fl (1.1 V), the ceiling cl (0.4 V) and the low limit lo (0.15 V)
   * - XSZ, XSF
     - nfet_01v8_lvt
     - 10/1
     - 4 each
     - top selector followers, gates on Z and fl, drains on fd, sources on st
   * - XSD
     - nfet_01v8_lvt
     - 10/1
     - 4
     - diode from st back up to t = max(V(Z), fl)
   * - XSSINK
     - nfet_01v8_lvt
     - 10/0.5
     - 8
     - sink of st, 8 nb units
   * - XSFD, XSFEED
     - pfet_01v8_lvt
     - 10/1
     - 8, 12
     - diode on the followers' drains and its copy that feeds t
   * - XSR, XSRSINK
     - pfet_01v8_lvt 10/0.7, nfet_01v8_lvt 10/0.5
     -
     - 2, 2
     - replica of XPCG from t to vcp at XPCG's density, and its load
   * - XTZ, XTC
     - pfet_01v8_lvt
     - 10/1
     - 4 each
     - bottom selector followers, gates on Z and cl, drains on fdn, sources on sb
   * - XTD
     - pfet_01v8_lvt
     - 10/1
     - 4
     - diode from sb back down to u = min(V(Z), cl)
   * - XTFEED
     - pfet_01v8_lvt
     - 10/1
     - 8
     - feed of sb, 8 pb units
   * - XTFD, XTSINK
     - nfet_01v8_lvt
     - 10/1
     - 8, 10
     - diode on the followers' drains and its copy that sinks u
   * - XTR, XTRFEED
     - nfet_01v8_lvt 5/0.7, pfet_01v8_lvt 10/1
     -
     - 1, 1
     - replica of XNCG from vcn to u at XNCG's density, and its feed
   * - XTL, XTLD, XTLFEED
     - nfet_01v8_lvt 10/1, nfet_01v8_lvt 10/1, pfet_01v8_lvt 10/1
     -
     - 2, 2, 1
     - follower that stops u at lo, its matched diode on lo and the diode's feed
   * - XNFEED, XPDIODE
     - nfet_01v8_lvt 10/0.5, pfet_01v8_lvt 10/1
     -
     - 16 each
     - pb reference branch at 16 units instead of 4

The hold current of each flipped voltage follower is returned at its held node (XPRETP into nd, XNRETN out of pd), so each mirror input carries about its follower's current and the idle mirror at each end of the swing carries less. The pb line's reference branch carries 16 units, four times its former current, because the pb line's own noise reaches Z through the 24 pb units of XPLOADN and XPRETP (review finding R6-3).

Floor, ceiling and low limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The floor, the ceiling and the low limit lo come from a four-resistor res_xhigh_po divider on VDD, designed for 1.1, 0.4 and 0.15 V. All four resistors scale alike with the emulated coefficient, so the taps stay where they are. The floor reads 1.105 to 1.107 V. The ceiling reads 0.415 to 0.420 V, above its design value, because the feed of XTLD (one pb unit) runs into the lowest tap and lifts it. The floor sits further out than the plan's first estimate of 1.0 V, and the ceiling further in than 0.5 V, because each common-gate device of a flipped voltage follower needs the held node minus the mirror's gate above its Vdsat at rest. With a ceiling of 0.5 V, XNCG kept -44 mV of margin at tt and -118 mV at sf 85 C, and with a floor of 1.05 V XPCG kept 34 mV at tt. The wider XNCG (12 fingers against 3) lowers its Vdsat for the same reason. A ceiling of 0.35 V gave XNCG its margin everywhere, but Iz/Ix with 800 Ohm then reached 1.051 at ss -40 C with the coefficient emulated, so the ceiling went back to 0.4 V. The points tried are under "Attempts".

The low limit bounds the bottom tracking from below: XTL, a follower whose gate sits one matched Vgs (XTLD) above lo, holds u near lo when min(V(Z), cl) falls below it. Without it, an overload into a high-ohmic load latched. With 20 kOhm at Z and +36 to +44 uA into X at tt, Z fell to about 40 mV, pd and bd followed it, XNBCG turned off, node b rose through XNSF, the PMOS follower cut off and the offset loop railed with X at 0.82 to 0.92 V. That state held for 500 us, while the same current applied from rest settled with Z at 0.20 to 0.28 V. The latch bench's slow ramp found it as a 257 mV gap between its rising and falling halves. With the limit the gap is the ramp's lag only (table ``track-latch`` below). At the end of the specified swing (+0.5 mA into 1 kOhm, Z at 0.25 V) pd stays within +0.7 to +7.2 mV of Z.

Results
~~~~~~~

``make studies-topology`` runs the candidate on every bench of the study at the nine corners with both resistor models. It also runs the benches ``load``, ``swing_ac``, ``gz``, ``latch``, ``supply``, ``noise`` and ``thd`` with both models, and, with the kit's model only, the benches ``current`` and ``tia`` with the drawn junction areas, ``noise`` with the pb branch at its former 4 units, ``swing_load``, 40 mismatch samples of ``swing_mc`` at six corners, and ``swing_offset`` with 3 sigma of selector offset. Every locked row holds at every corner with both resistor models. The study's own device_margin row misses (see "Misses").

.. include:: topology_tables.rst
   :start-after: .. begin track-rows
   :end-before: .. end track-rows

.. include:: topology_tables.rst
   :start-after: .. begin track-summary_emulated
   :end-before: .. end track-summary_emulated

The least chord gain is 0.960 (ff -40 C) to 0.975 with the kit's model and 0.964 at worst with the coefficient emulated, against 0.881 for ``held``. At -0.5 mA the top mirror's input and output carry the same current within 4 uA at every corner (table ``track-top_mirror``), and the chord loss is the over-copy of the rest point. At rest the top output carries 11 to 18 uA more than its input, because the input sits at VDD - fl, about 0.4 V of Vds, against the output's 0.75 V. The bottom mirror keeps the chord at +0.5 mA at 0.990 to 1.003.

.. include:: topology_tables.rst
   :start-after: .. begin track-top_mirror
   :end-before: .. end track-top_mirror

The held drains follow Z within -8.0 to +3.1 mV at -0.5 mA and within +0.7 to +7.2 mV at +0.5 mA (table ``track-tracking``). At -0.25 mA Z is at 1.0 V, below the floor, so nd stays 113 to 153 mV above it, and at +0.25 mA pd stays 92 to 109 mV below Z.

.. include:: topology_tables.rst
   :start-after: .. begin track-tracking
   :end-before: .. end track-tracking

Iz/Ix at 100 kHz is 1.002 to 1.024 with 1 kOhm at Z, and 0.985 to 1.034 with 800 and 1250 Ohm (0.985 to 1.045 with the coefficient emulated, worst at ss -40 C with 800 Ohm, table ``track-load``). It is above 1 because the rest over-copy of both mirrors is larger than the loss into the output resistance at Z, which is still 13.2 to 22.6 kOhm with the kit's model (bench ``ports``), against the 40 kOhm that review finding R5-1 asks of the sizing.

Large-signal conductance and a second state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tracking is a positive feedback that cancels part of the mirror's output conductance. The bench ``gz`` drives Z from a source ramped slowly through 0.25 to 1.25 V at each of the five swing currents and takes d(Iz)/d(Vz). A DC sweep cannot serve here: ngspice in signoff's hsa mode solves every sweep point from scratch, and single points of a swept V(Z) came back on another root (-3038 uS at one point of 201 at fs 85 C with the coefficient emulated, where a plain operating point at the same V(Z) gives the normal state). The ramp follows the circuit from one point to the next.

The conductance goes negative only at +0.25 mA near the bottom of the swing at the -40 C corners: -2.03 uS at ff -40 C (V(Z) = 0.26 V), -0.48 uS at sf -40 C and -0.91 uS at ff -40 C with the coefficient emulated. The total conductance at Z therefore stays positive for every load up to 492 kOhm, and the 1 kOhm load and the 20 kOhm of the optimiser's bound are far inside that. The plan's probe saw -27.8 uS at fs 85 C between 1.10 and 1.18 V, where this candidate's least at fs 85 C is +16.5 uS.

.. include:: topology_tables.rst
   :start-after: .. begin track-gz
   :end-before: .. end track-gz

The bench ``latch`` leaves Z open and then loads it with 20 kOhm to 0.75 V. Up and down DC sweeps of Ix over plus and minus 50 uA, a 5 uA step at X against the operating point at 5 uA, and a slow triangle of Ix (500 us per direction) are compared. The DC sweeps cannot show a second state in the hsa mode for the reason above, and with Z open a few of their points came back with the solution of another current (gaps of 24 to 561 mV at sf -40 C, sf 85 C, ss 85 C and fs 85 C). At sf 85 C with Z open, for example, the up sweep returned Z = 0.597 V at 19 and 23 uA, the value that belongs to 5 uA, where the ramp passes 0.121 and 0.091 V in both directions. The ramps are the test of a second state. Their gaps are the lag of the ramp, 1.3 to 5.6 mV at Z with Z open and at most 0.13 mV into 20 kOhm, and X stays within 0.13 mV. After the 5 uA step, Z and X settle to their operating points within 0.02 mV.

.. include:: topology_tables.rst
   :start-after: .. begin track-latch
   :end-before: .. end track-latch

Bandwidth at the swing points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Where the top mirror tracks, the small-signal current gain rolls off early, because a change of Z moves nd only through the selector, the replica XSR and the gate line vcp (about 112 um2 of gate), which together have a pole of some tens of MHz. At -0.5 mA the Iz/Ix bandwidth is 27 MHz at fs 85 C and the transimpedance bandwidth with 1 kOhm and 0.5 pF 26 MHz, against 230 and 149 MHz at rest (table ``track-swing_ac``). The bottom selector is faster, and at +0.5 mA the two bandwidths are at least 289 and 110 MHz. The locked rows are taken at rest, so no row fails, but a full-scale signal of some MHz sees this pole. It is review finding T-3 in ``doc/design_review.rst``.

.. include:: topology_tables.rst
   :start-after: .. begin track-swing_ac
   :end-before: .. end track-swing_ac

Loads of 800 and 1250 Ohm
~~~~~~~~~~~~~~~~~~~~~~~~~

The row ``swing_gain_min`` is taken with 1 kOhm. With the load's own spread the 1 Vpp full scale needs plus and minus 0.625 mA into 800 Ohm and plus and minus 0.4 mA into 1250 Ohm. The chord gains at those currents and at half of them are 0.966 to 1.021 with 800 Ohm and 0.950 to 1.009 with 1250 Ohm, where ff -40 C reads 0.9495, just short of 0.95. The larger load is the harder case, because the rest over-copy is lost over a smaller current.

.. include:: topology_tables.rst
   :start-after: .. begin track-swing_load
   :end-before: .. end track-swing_load

Mismatch and selector offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``swing_mc`` was run over 40 mismatch samples (seed 20261223) at tt, at ss, sf and ff -40 C, and at ff and fs 85 C. The sigma of the least chord gain is 0.0061 to 0.0074. Sample 39 is the worst at every corner, and it falls below 0.95 at sf -40 C (0.946), ff -40 C (0.946) and ss -40 C (0.950). The quiescent current into Z has a sigma of 2.6 to 3.9 uA. The tracking offsets nd - V(Z) at -0.5 mA and pd - V(Z) at +0.5 mA have sigmas of 3.2 to 3.8 mV and 3.8 to 4.1 mV, a third of the plan's estimate for single 10/0.5 um selector devices, because every device of the chain has four fingers at L = 1 um or runs from a copy of the followers' own current.

.. include:: topology_tables.rst
   :start-after: .. begin track-mc
   :end-before: .. end track-mc

The bench ``swing_offset`` runs on a copy of the candidate written by ``python -m ladcc.studies.gate_offset``, with a source in series with the Z gate of XSZ (offt) and of XTZ (offb). ``python -m ladcc.studies.samples offsets`` refers 3 sigma of each tracking offset at ff and fs 85 C to the gate, through the transfer from the gate to nd and pd measured with 10 mV at each gate, and the four sign combinations are run. The least chord gain is then 0.954 at ff 85 C and 0.951 at fs 85 C, with offt negative, where nd sits below Z and the top input copies less than its output. That is inside the row's 0.95 but short of the 0.96 that the plan asks of the optimiser.

.. include:: topology_tables.rst
   :start-after: .. begin track-offset
   :end-before: .. end track-offset

Start-up, supply, loop, noise and distortion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply current 10 us after a 0.1 us and a 100 us ramp is 0.986 to 1.011 of its operating-point value with the kit's model and 0.998 to 1.004 with the coefficient emulated. After supply steps of plus and minus 5 % the supply current returns to its operating-point value at the new supply within 1e-4, and Vx - Vy moves by about 1.2 mV per step (table ``track-supply``). The offset loop keeps 65.5 degrees of phase margin at ff 85 C.

The X-port noise at 1 MHz is 14.0 to 17.6 pA/rtHz with the kit's model and 12.9 to 18.8 pA/rtHz with the coefficient emulated. With the pb branch at its former 4 units it was 18.6 to 23.7 pA/rtHz (table ``track-pb4``), and ``held`` has 15.0 to 18.5. THD at 4 MHz and 0.5 Vpp misses -40 dB at ss and sf -40 C (-39.2 dB at sf -40 C), mostly through the 2nd harmonic. A 0.5 Vpp signal stays between the ceiling and the floor, so it does not use the tracking.

.. include:: topology_tables.rst
   :start-after: .. begin track-pb4
   :end-before: .. end track-pb4

Junction areas
~~~~~~~~~~~~~~

``python -m ladcc.studies.junctions`` writes a copy of the candidate in which every MOS line carries the drain and source areas and perimeters of the fingers that the transistor primitive draws (``junctions()`` in ``ladcc/primitives/mos.py``, the whole outline with the gate edges, as the kit's permod = 1 and Magic's extraction count it). The current gain bandwidth with them is 236.4 to 439.7 MHz, against 230.2 to 451.7 MHz without. The review's estimate of a fall by about a quarter at fs 85 C does not show: the netlist without areas already has the gate-edge sidewall that the model adds with ps = 0, and the added junction capacitance raises the peaking at ss -40 C from 0.08 to 0.47 dB, which moves the -3 dB point out at some corners. Only the conveyor's own devices carry areas, not ``bias_tr`` and ``amp``.

.. include:: topology_tables.rst
   :start-after: .. begin track-junctions
   :end-before: .. end track-junctions

Misses
~~~~~~

* XPCG and its replica XPRCG are out of saturation at rest at ff 85 C and fs 85 C (-102 to -179 mV, table ``track-hot``), as in ``held``. The top mirror's \|Vgs\| there is below VDD - fl plus both Vdsat values, so the flipped voltage follower holds nd near the mirror's gate and the top mirror is close to diode-connected at rest. XNCG keeps -6 mV at sf 85 C and 7 mV at ff 85 C with the ceiling at 0.4 V. The rows hold at all of them, and the study's device_margin row misses there.
* Mismatch takes the least chord gain below 0.95 in one sample of 40 at three -40 C corners, and 3 sigma of selector offset leaves 0.951 at fs 85 C. Sign-off applies mismatch only to the offset row.
* With 1250 Ohm at Z and its 1 Vpp current of plus and minus 0.4 mA, the least chord gain is 0.9495 at ff -40 C.
* The Iz/Ix and transimpedance bandwidths at -0.5 mA are 27 to 99 and 26 to 73 MHz.
* The stretch rows: THD at two -40 C corners, and the X-port noise at every corner.

Attempts
~~~~~~~~

These points were run with the candidate's detail bench and the swing bench at the nine corners with the kit's model, before the final one.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - floor 1.05 V, ceiling 0.5 V, diode fed from the pb line and followers from the difference of a local NMOS line and the pb line
     - the followers carried 17 uA against the diode's 10 uA, because the PMOS and NMOS copies ran at different Vds, and t sat 23 to 29 mV below Z at -0.5 mA. Least chord gain 0.919 at fs 85 C.
   * - the same with the diode's feed copied from the followers' own current (XSFD to XSFEED)
     - nd within -9 to +1 mV of Z at -0.5 mA, least chord gain 0.955 at ff -40 C, but XNCG out of saturation at rest at seven corners (-118 mV at sf 85 C)
   * - floor 1.0 V
     - least chord gain 0.952 at -0.25 mA (ff -40 C), because the rest over-copy and the copy at -0.25 mA moved apart, and Iz/Ix fell to 0.972
   * - floor 1.1 V, ceiling 0.4 V, then XNCG at 12 fingers
     - least chord gain 0.959 and 0.961, XNCG still 7 mV short at sf 85 C
   * - floor 1.15 V, ceiling 0.35 V
     - XNCG saturated, but Iz/Ix with 800 Ohm reached 1.050 at ss -40 C through the larger rest over-copy
   * - floor 1.1 V, ceiling 0.35 V, then the pb branch at 16 units and the low limit of 0.15 V, in the full study
     - every locked row held with the kit's model, but Iz/Ix with 800 Ohm reached 1.051 at ss -40 C with the coefficient emulated
   * - floor 1.1 V, ceiling 0.4 V (kept)
     - the point of the generated tables
