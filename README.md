# LADCC

LADCC is a Python library that draws analog layout primitives on SKY130 with `klayout.db`, and the class-AB second-generation current conveyor (CCII) built from them. The conveyor is the baseband transimpedance stage of an inductorless zero-IF DVB-SH receiver, running from a single 1.5 V supply. An 8-bit 20 MS/s SAR ADC from the same primitives follows the conveyor.

Every layout and netlist is generated from source, and the machine's `signoff` command judges the result. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is still on the open list in `signoff/pending`.

## Set-up

| Command | What it does |
|---|---|
| `make` | builds every layout and netlist, then runs the whole sign-off (`signoff run signoff/ladcc.toml`) |
| `make test` | builds, runs pytest on `tests/`, then runs the whole sign-off. `.ci/run` calls this |
| `make netlists` | renders the conveyor netlist `build/netlist/ccii.spice` and the swing parameters `build/netlist/swing.spice` |
| `python -m ladcc.ccii.netlist OUT [--sizing FILE]` | renders the conveyor netlist from `ladcc/ccii/sizing.json` or another sizing file |
| `python -m ladcc.checks.benches [--corner NAME]` | compares `rx_ohm`, `pm_deg`, `in_pa` and the step's rise time of the sign-off benches with hand values and a loop probe (tt by default) |
| `make mc` | runs the offset Monte Carlo over 300 samples outside CI and rewrites `doc/studies/mc_report.rst` |
| `signoff sim signoff/ladcc.toml BENCH --corner tt --schematic` | runs one conveyor bench and prints everything it prints, while designing |

Both create the virtual environment `.venv` from `requirements.txt` on first use. `.ci/run` installs the Debian packages it needs (`make`, `patch`, `rsync`) when they are missing, prints the open list and then runs `make test`.

The machine must provide:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: KLayout and Magic DRC, Magic and netgen LVS, extraction, the specification table over corners and the planted faults |
| ngspice 45, Magic 8.3, netgen, KLayout | called by `signoff` |
| `PDK_ROOT` with `sky130A` | the process kit |
| Python 3.11 | for the virtual environment |

The Python packages are pinned in `requirements.txt` and are only those the project imports so far: `klayout`, `sympy`, `pytest` and `jinja2`. `numpy` and the other packages of the statement of work are added when code first imports them.

## Primitives

Each primitive is a function that draws into a `klayout.db` cell. Sizes are given in micrometres and snapped to the 5 nm grid. Layers and rules are in `ladcc/tech.py`, each rule named as in the SKY130 rule manual. `tests/test_tech.py` compares every value with the KLayout deck or Magic's tech file of the kit.

| Primitive | File | Drawing |
|---|---|---|
| Transistor row | `ladcc/primitives/mos.py` | nfet_01v8_lvt, pfet_01v8_lvt (L of at least 0.35 um) or the native nfet_03v3_nvt (L from 0.5 to 0.9 um), fingers on one diffusion, poly straps above or below, a met1 stripe per source or drain region and one met2 bus per net |
| Guard ring | `ladcc/primitives/guard_ring.py` | closed p-tap ring, or closed n-tap ring on an n-well that fills the ring, contacted up to met1. The ring net of an n-well ring is also its well net, which may be a device's source |
| Current mirror | `ladcc/primitives/mirror.py` | M:N units in a palindromic order such as `D B A B D` for 1:2 or `D A B B A D` for 2:2, where a unit is two fingers around one drain and D is a dummy finger tied to the rail. With a cascode, each unit is stacked in place as mirror, cascode, cascode, mirror on one diffusion |
| Differential pair | `ladcc/primitives/diff_pair.py` | nfet_01v8_lvt or pfet_01v8_lvt pair with a shared source and its units in common-centroid order, either `ABBA` repeated in one row or `AB/BA` in two rows joined by met3 straps. Each row ends in a dummy finger on the source, and each device needs an even number of units |
| Poly resistor | `ladcc/primitives/resistor.py` | res_xhigh_po bars of equal length in one of the widths that Magic extracts (0.35, 0.69, 1.41, 2.85 or 5.73 um), joined in series at alternate ends in li, with a shorted dummy bar on the ring net at each side. The ends and the dummy net each get a met2 bus |
| MIM unit array | `ladcc/primitives/mim_array.py` | equal cap_mim_m3_1 units (1 um by 1 um or larger) for a list of weighted groups in common-centroid order, inside a ring of dummy units with both plates on the dummy net. Each group's bottom plates go down through via2 to met2 lines under the array and a met1 bus per group below it, and the common top plate goes up through via3 to met4 and a met1 bus above it |

A p-channel row draws its own n-well (0.18 um around the diffusion and at least 0.84 um wide) unless the caller leaves it out, as the test cells do where an n-well ring draws the well.

The mirror's order puts the input and output centroids together for every ratio except odd:odd. An odd:odd ratio has no palindrome, so one unit of each side sits in the middle and the centroids stay 0.5/M + 0.5/N units apart, which is the least that such a ratio allows (1 unit at 1:1, 0.6 at 5:1 and 1:5, 0.2 at 5:5). A 1:1 mirror that must be centred is drawn as 2:2.

A row routes every source and drain region to the bus of its net. Nets listed as going up get buses above the row and the others below. A gate net takes the strap on the side of its bus, so a diode-connected mirror input shares one bus between its gates and drains. Gates of one net that another net on the same side splits get a strap per run, which is how the end dummies of a cascoded mirror stay on the rail while the cascode gates strap between them. Two different gate nets on neighbouring fingers of one side are refused.

The native device is drawn with the thick-oxide marker (hvi), the tip implant (hvntm), the native marker (81/60) and lvtn around its diffusion, at the enclosures that Magic uses when it writes these layers (0.185, 0.185, 0.1 and 0.18 um). The kit's continuous model of nfet_03v3_nvt covers W of 0.42 um and up and L from 0.5 to 0.908 um, so the generator refuses lengths outside 0.5 to 0.9 um.

In a pair, gate A straps above its row and gate B below. A dummy next to a B unit would then face B's strap, so it straps above onto a bus of its own, and a met3 strap ties that bus to the source.

The length given to the resistor is the POLYRES length of one bar, which is the l that Magic extracts. Each bar carries a 2 um contact slot at both ends, outside that length.

The MIM array places its active units in the most nearly square grid that holds them exactly, with no fewer columns than rows. Each group takes pairs of places that mirror each other through the centre, so a group with an even count is centred exactly. The odd unit of a group with an odd count goes as near the centre as its weight allows, and the generator refuses a set of groups for which a centroid would lie more than half a pitch from the centre on either axis. Groups with larger weights take the pairs further out.

Every unit has its own bottom plate, which extends 0.43 um below the capm to carry the via2 (and, on a dummy, the via3 that ties its top plate to it). Plates of different nets keep capm.2b (1.2 um) apart side by side, and a plate's via ledge keeps Magic's capm.11 (1.34 um) from the capm below, which sets the pitch at the unit plus 1.48 um across and 1.77 um up. A column of units carries one met2 line for each group in it, and a unit 1 um wide has room for three, so the generator refuses a placement that puts more groups in one column. The dummy plates are joined into one met3 ring, which reaches its bus from the corner unit.

The met4 pad on each capm stays 0.335 um inside its edges. A top-plate line runs in every other gap between columns, and each unit reaches the line beside it with one short strip, so every unit sees the same met4 near its plate's edges. In the extracted netlist of `mim_array4` this adds 0.16 to 0.18 fF between the top plate and each unit's bottom plate.

## Test cells

The test cells are built by `python -m ladcc.cells build/gds` and signed off as `[[cell]]` entries of `signoff/ladcc.toml`. Their schematics in `cells/` are written separately from the generators.

| Cell | Contents | Ports |
|---|---|---|
| `mirror_n12` | 1:2 nfet_01v8_lvt mirror, W = 2 um and L = 0.5 um per finger, in a p-tap ring | IN, OUT, VSS |
| `mirror_p21` | 2:1 pfet_01v8_lvt mirror, W = 2 um and L = 0.5 um per finger, in an n-well ring | IN, OUT, VDD |
| `mirror_ncas` | 1:1 nfet_01v8_lvt mirror of two units a side (`ABBA`) with stacked cascodes, W = 2 um and L = 0.5 um per finger, in a p-tap ring | IN, OUT, VC, VSS |
| `native_follower` | nfet_03v3_nvt, 4 fingers of W = 5 um and L = 0.5 um, in a p-tap ring | D, G, S, VSS |
| `pfet_own_well` | pfet_01v8_lvt, 4 fingers of W = 5 um and L = 0.35 um, in an n-well ring on its source | D, G, S |
| `pair_p50` | pfet_01v8_lvt pair in `ABBAABBA` order, W = 6.25 um and L = 1 um per finger, 50 um2 of gate per device, in an n-well ring on VDD | GA, GB, DA, DB, S, VDD |
| `pair_n2d` | nfet_01v8_lvt pair in `ABBA` over `BAAB` order, W = 5 um and L = 0.5 um per finger, 20 um2 of gate per device, in a p-tap ring | GA, GB, DA, DB, S, VSS |
| `res_xhigh70` | four res_xhigh_po segments of 0.69 by 5.58 um in series, about 70 kOhm at tt, with a dummy bar at each side, in a p-tap ring | A, B, VSS |
| `res_load1k` | one res_xhigh_po segment of 5.73 by 2.75 um, about 1 kOhm at tt, with a dummy bar at each side, in a p-tap ring. It is the load of the `step` bench | A, B, VSS |
| `mim_array4` | cap_mim_m3_1 units of 1 by 1 um weighted 1, 1, 2, 4 and 8 in a 4 by 4 core, surrounded by 20 dummy units on VSS, in a p-tap ring | TOP, B0, B1, B2, B3, B4, VSS |

Sign-off does not compare resistor bodies, so `python -m ladcc.checks.resistance` checks the value of `res_xhigh70`. It runs `signoff extract`, simulates the extracted netlist in ngspice at tt and 27 C with 0.1 V between A and B (B and VSS grounded), and compares A-B resistance with a hand calculation from the kit's model equations for the drawn segments. The two must agree within 5 %. The hand calculation evaluates the expressions of `sky130_fd_pr__res_xhigh_po` in the kit's model files, at the model's nominal temperature and without the voltage coefficient.

| Figure | Value |
|---|---|
| extracted, tt, 27 C | 70777.5 Ohm |
| hand calculation | 70399.7 Ohm |
| difference | +0.54 % |

Most of the difference is wiring, about 325 Ohm in the li joints between segments and 55 Ohm in the two end connections.

The units of `mim_array4` are 1 by 1 um, the least that capm.1 allows, because the SAR DAC wants units near the minimum (a 2 um unit would be 9.2 fF). The cell is extracted with `parasitics = "c"`, as sign-off advises for a cell without transistors. Sign-off compares MIM areas but reports no capacitance, so `python -m ladcc.checks.capacitance` checks the weight of the largest group. It runs `signoff extract`, requires every MIM device between TOP and B4 to have its top plate first, and simulates the extracted netlist in ngspice at tt and 27 C with 1 V AC at 1 MHz on TOP and every other port grounded. The current into B4 gives the capacitance between B4 and TOP, which must agree within 10 % with a hand calculation from the kit's model of sky130_fd_pr__cap_mim_m3_1. The model has only an area term, 2 fF/um2 over the drawn width and length each grown by 0.15 um, so a 1 um unit is 2.645 fF, of which 0.645 fF comes from the edges.

| Figure | Value |
|---|---|
| extracted B4 to TOP, tt, 27 C | 22.46 fF |
| hand calculation, 8 units | 21.16 fF |
| difference | +6.16 % |

The extracted netlist holds 8 devices of 1 by 1 um between TOP and B4, which alone simulate to 21.16 fF. The difference is the 1.30 fF of wiring capacitance between B4 and TOP.

## Guard ring check

Extraction and LVS cannot see a missing guard ring. `python -m ladcc.checks.rings GDS...` therefore checks each transistor gate (poly over diff) and each poly resistor body (poly over 66/13) of a layout. `make rings` runs it on every file in `build/gds/`, and `make` and `make test` run it before sign-off.

| Device | Must lie in the hole of |
|---|---|
| NMOS gate (diff under nsdm, outside any n-well) | a closed p-tap ring, which is tap under psdm outside any n-well |
| PMOS gate (diff under psdm, inside an n-well) | a closed n-tap ring, which is tap under nsdm on the same n-well as the gate |
| resistor body (outside any n-well) | a closed p-tap ring |

A ring is closed when its tap, taken together with its implant, is one polygon with a hole, and a gate or body must lie wholly inside that hole. A ring that is closed only in metal, or whose implant has a gap, does not count. Resistor bodies are held to the p-tap ring because the project draws each resistor in one. `res_xhigh70` is therefore checked like the transistor cells and needs no `--bare`.

The check prints one line per device that fails, with the cell, the device and its position, and one summary line for each layout that passes. It exits with 1 when a device fails and with 2 when it cannot judge a file, which covers a missing or unreadable file, a file with more or fewer than one top cell, and a layout that holds neither a gate nor a resistor body. A cell that must hold no device at all is named with `--bare CELL`, and the check then fails if a device appears in it. `make rings` takes that list from `RING_BARE` in the `Makefile`, which holds `mim_array4`, whose MIM units are not substrate devices. A name in the list that matches none of the checked cells also fails the check, to avoid a stale list.

`tests/test_rings.py` builds its cases from the primitives at test time (`tests/cases/ring_cases.py`) and runs the check on every test cell.

## Link budget

`python -m ladcc.budget` recomputes in sympy the link budget of "A RF front-end for DVB-SH based on current conveyors" (Section 2, equations 1 to 7 and Table 1) from the inputs in `ladcc/budget.toml`. It exits non-zero when a figure differs from the paper's by more than 0.1 dB, or when an input is missing or unreadable. The exact ADC full-scale power is 3.98 dBm, which the paper rounds to 4 dBm, so the derived gains come out 0.02 dB under the printed ones.

| Figure | Computed | Paper |
|---|---|---|
| Dynamic range | 83.05 dB | 83.05 dB |
| ADC full scale from 1 Vpp | -9.03 dBV, 3.98 dBm | -9 dBV, 4 dBm |
| ADC noise floor | -66.02 dBm | -66 dBm |
| Gmax | 46.53 dB | 46.55 dB |
| Gmin | 27.48 dB | 27.5 dB |
| Dynamic gain | 19.05 dB | 19.05 dB |

The 1 Vpp full scale sets the output swing of the transimpedance stage to Z from 0.25 V to 1.25 V around 0.75 V, which is 0.5 mA peak into 1 kOhm. `make netlists` writes these as `.param` lines to `build/netlist/swing.spice` for the benches.

## Conveyor

The conveyor is the Z-tracking class-AB CCII+ of the topology study ("Conveyor topology study", section "Candidate 4: Z-tracking hold"). A native NMOS follower and a PMOS follower drive X from node A and node B, a floating battery of replicas sets their quiescent current, and the follower drain currents enter two 1:1 mirrors whose outputs join at Z. Each mirror input is held by a flipped voltage follower, and the held voltage follows Z beyond a floor of 1.1 V (top mirror) and a ceiling of 0.35 V (bottom mirror), so the mirror that carries the large current sees the same Vds at input and output. An NMOS-input error amplifier compares X with Y and drives node A. The threshold-referenced reference `bias_tr` and its start-up branch sit inside the cell, so the conveyor has no bias pin. Y is held at 0.8 V.

| Port | Direction | DC level | Function |
|---|---|---|---|
| X | input and output | Vy | low-impedance current input, Vx follows Vy |
| Y | input | 0.8 V | high-impedance voltage input |
| Z | output | 0.75 V into the load | high-impedance current output, Iz = Ix |
| VDD | supply | 1.5 V | |
| VSS | supply | 0 V | substrate |

The currents Ix and Iz are taken positive into the port.

### Netlist

`make netlists` runs `python -m ladcc.ccii.netlist build/netlist/ccii.spice`, which renders the Jinja2 template `ladcc/ccii/ccii.spice.j2` with the sizing file `ladcc/ccii/sizing.json`. The template holds the connectivity. The sizing file holds the device, W, L and finger count of every transistor, the width and length of every resistor and the size and unit count of every MIM capacitor, and its `source` entry says where the values come from. The values are the topology study's Z-tracking point until the optimiser of step 5 writes the file, and the layout of step 6 will be drawn from the same file.

| Subcircuit | Ports | Contents |
|---|---|---|
| `ccii` | X Y Z VDD VSS | `ccii_core` with AO and AI joined as node A |
| `ccii_core` | X Y Z VDD VSS AO AI | X stage, battery, held-drain mirrors with their Z-tracking selectors, bias copies, `bias_tr` and `amp` |
| `bias_tr` | VDD VSS IBN1 IBN2 | threshold-referenced reference with its start-up branch |
| `amp` | INP INN OUT VDD VSS IBIAS | error amplifier, with its pole capacitor on OUT |

The netlist holds only kit devices. Every kit device of more than one finger gets `mult` equal to `m`, because the kit draws one mismatch sample per `mult` and ignores `m`, and the project's own subcircuits take no `m`. The resistor lengths are plain numbers, so the studies' emulation of the resistor's temperature coefficient is not part of this netlist.

The renderer writes nothing and exits with 1 when the sizing file has a missing or unused entry, a value that is not a number, a W below the device's minimum, an L outside the device's model bins, a size off the 5 nm grid, a resistor width that Magic does not extract, or an unknown device. The bins are those of `ladcc/tech.py`: 0.15 to 20 um for nfet_01v8_lvt, 0.35 to 20 um for pfet_01v8_lvt and 0.5 to 0.9 um for nfet_03v3_nvt. `tests/test_netlist.py` renders `tests/cases/ccii_sizing.json` and compares the result with `tests/cases/ccii_netlist.spice`.

The rendered netlist has the device lines of the study's netlist `doc/studies/topology/ccii_track.spice`, and `tests/test_netlist.py` holds every device line of `ccii_core` (nodes, model, W, L, finger count and resistor length) equal to the study's. The supply current of sign-off's `dc` bench and of the study's `supply` bench agree at every corner within the printed digits (0.6806 mA at tt).

### Benches

Each bench in `benches/` is a plain ngspice deck that instantiates the conveyor as `xdut x y z vdd 0 ccii`, takes its supply from `{vdd}` and holds Y at 0.8 V. The decks reach only the five ports, so they will run unchanged on the extracted netlist. Z goes into 1 kOhm to 0.75 V unless the table says otherwise. The post scripts of the `loop`, `thd` and `step` decks are placed beside them in the Python package `benches`, with `benches/wrdata.py` reading the files that the decks write with `wrdata`. Sign-off runs them from the project root as `python -m benches.NAME`.

| Bench | Set-up | Figures |
|---|---|---|
| `dc` | X open | `offset_mv` (Vx - Vy), `idd_ma` |
| `current` | AC current into X | `gain` (\|Iz/Ix\| at 100 kHz), `bw_mhz`, `peak_db`, `phase_deg` |
| `ports` | each port driven in turn, the others held, Z held at 0.75 V | `rx_ohm` and `rx_deg` (Vx/Ix at 1 MHz), `ry_kohm` at 1 MHz, `rz_kohm` at 100 kHz |
| `voltage` | AC at Y, X into 1 kOhm to 0.8 V | `gain` (\|Vx/Vy\| at 100 kHz), `bw_mhz` |
| `tia` | AC current into X, 1 kOhm and 0.5 pF at Z | `bw_mhz`, `zt_kohm` at 100 kHz |
| `swing` | DC sweep of Ix from -0.5 to 0.5 mA, then an operating point and an AC run at each point | `gain_min`, `gain_max`, `rx_ohm`, and at each point `ss_*` (\|Iz/Ix\| at 100 kHz), `rx_*` and `dvx_*_mv` (change of Vx - Vy from Ix = 0) |
| `loop` | AC at Y, X open | `pm_deg`, `ugf_mhz`, `crossings`, and T at 1 MHz (`t_1meg`, `t_1meg_deg`) |
| `startup` | VDD ramped from 0 V in `{ramp_us}` and held for 10 us | `idd_ratio` |
| `thd` | 4 MHz sine of 0.25 mA into X, transient of six periods | `thd_db`, `h2_db` and `h3_db` (each harmonic over the fundamental), `out_vpp` |
| `noise` | `.noise` at 1 MHz from a current source at X to V(z), with a noiseless 1 kOhm load | `in_pa`, the input-referred current noise at X |
| `step` | steps of `{step_ma}` (0.25 and 0.5 mA) into X, back to zero, out of X and back, each held 60 ns, with `res_load1k` and 0.5 pF at Z | `rise_ns` (10 to 90 %), `settle_ns` (to 1 %) and `overshoot_pct`, each the worst of the four edges, and `rise_first_ns` of the first edge |

The loop gain is T = H/(1 - H) for H = Vx/Vy. The deck writes \|T\| and its unwrapped phase, and `python -m benches.loop` runs as the bench's post script and keeps the least margin over every unity crossing. Sign-off runs the `dc` bench over 40 mismatch samples at tt for `offset_sigma`, as well as at the nine corners for `supply_current`. The `voltage` bench has no row in the specification, so `signoff/ladcc.toml` gives it two stretch rows without a limit (`voltage_gain` and `voltage_bandwidth`), which make sign-off run it and print its figures.

The load of the `noise` bench is written with `noisy=0`, so `in_pa` is the conveyor's own noise. The load's 4.07 pA/rtHz at 27 C would add to it in power. At 1 MHz the channel noise of the two mirrors and of the sources held in their inputs is most of the total, and flicker noise is under 5 % of the power at tt.

The `step` deck writes the drive current and V(z), and `python -m benches.step` runs as its post script. It finds every step of the drive, normalises V(z) from its level before the step to its level at the end of the hold, and reports the rise between 10 and 90 %, the time after the step at which V(z) last leaves a band of 1 %, and the overshoot. The hold is 60 ns because the offset loop, with its unity-gain frequency near 6 MHz, sets Vx back slowly after a large step. The script exits with 1 when V(z) is still more than 0.25 % off its final level in the last tenth of a hold, as well as on a missing or garbled file. The step bench has no row in the specification either, so three stretch rows without a limit (`step_rise`, `step_settle` and `step_overshoot`) make sign-off run it at both step sizes.

The `thd` deck writes V(z) linearized at 0.1 ns, and `python -m benches.thd` runs as the bench's post script. It keeps the last four periods, after two periods of settling, and finds the fundamental and harmonics 2 to 10 by a DFT over exactly that window, so the DC level at Z does not count. `thd_db` is the root-sum-square of the harmonics over the fundamental. The script exits with 1, which voids the run, when the file is missing or garbled, the time step is not uniform, the record is shorter than the window or the fundamental is zero. In plain ngspice, `tests/cases/thd_known.spice` sums a 4 MHz sine and 2nd, 3rd and 5th harmonics of known size, and pytest requires the script to read its -41.14 dB within 1 dB. The 2nd harmonic alone (-46.0 dB) or 10 log10 of the amplitude ratio (-20.6 dB) would miss by more than that.

`signoff/ladcc.toml` sets `options = "gminsteps=0"` under `[spice]`, which signoff writes into the header of every run, schematic and extracted alike, so ngspice finds the operating point by source stepping when its first Newton iteration fails, and never by gmin stepping. The study and bench-check configurations set the same. Under gmin stepping, mismatch sample 612250017 of `signoff sim signoff/ladcc.toml dc --schematic --corner ff_hot --samples 100 --seed 20261225` settled with node X of `bias_tr` at 10.9 kV and the reference off (Vx = 1.356 V, 0.244 mA). That point is a root of the kit's models and not of the circuit. Above about 58 V across its body the res_xhigh_po model has a negative resistance, and there XR1 drives 5.0 mA into X, which the impact-ionisation current of XMCAS and XMSTART returns to VSS. Source stepping settles the same sample at Vx = 0.803 V and 0.716 mA, as a 1 us supply ramp does. `tests/test_operating_point.py` runs the `dc` deck on that sample, whose kit sections, seed and cells are kept in `tests/cases/ccii_ff_hot_sample17.spice`, with the options read from `signoff/ladcc.toml`. It requires Vx between 0.70 and 0.90 V and node X below 1.5 V, and it checks that the deck without the options still reaches the kilovolt root.

### Bench checks

`python -m ladcc.checks.benches` checks the sense and scale of four figures that no other check computes: `rx_ohm`, `pm_deg`, `in_pa` and the rise time of the `step` bench. It runs the `ports`, `loop`, `noise` and `step` benches with `signoff sim --schematic` at one corner, and four decks of its own in `ladcc/checks/decks/`. The first reads the X-stage followers at the operating point of the `ports` bench, and the second breaks the loop at node A of `ccii_core` with Middlebrook's voltage and current injections. The third reads the capacitance at Z with the step bench's load cell, and the fourth reads gm of the devices whose noise reaches Z.

The hand value of Vx/Ix is R0/(1 + T), with T at 1 MHz from the `loop` bench and R0 = 1/(gm_n + gmb_n + gds_n + gm_p + gds_p), which is the whole conductance at X. The plan's 1/(gm_n + gm_p) leaves out the native follower's body and both output conductances and reads 16 % high at tt (356 against 306 Ohm).

The hand noise is the root-sum-square of 4kT gamma gm over the four mirror devices, the two hold sources (`XNLOADP` and `XPLOADN`) and the two return sources (`XPRETP` and `XNRETN`) at the mirror inputs, and the feed and diode of the pb line (`XNFEED` and `XPDIODE`), which reach Z through the gain (gm(`XPLOADN`) + gm(`XPRETP`))/gm(`XPDIODE`), 1.52 at tt. The followers' noise moves both halves of the X stage alike when X is driven by a current source, so it cancels at Z, and so does that of the nb line, whose copies at the two mirror inputs are matched by copies of pb. The selectors' own noise is left out. Gamma is 1. The long-channel value of 2/3 gives 11.8 pA/rtHz at tt, 0.74 of the bench, because the kit's noise model gives these devices an effective gamma of 1.2 to 1.6 for NMOS and 0.7 to 0.9 for PMOS at tt (each device's channel noise in the `.noise` run over 4kT gm, seen on the held-drain conveyor). Gamma of 1 was chosen after that comparison. With it, a bench figure twice or half its true value falls outside the limit of a factor of 1.5.

The hand rise time is 2.2 R C, with R of `res_load1k` from the kit's model equations at the corner, and C the 0.5 pF of the bench plus the capacitance at Z of the conveyor and the load cell, read from Im(Y)/omega at 10 MHz. The edge compared is the first one, into X from rest, where the bottom mirror carries the step. The edge out of X rises in about 2.35 ns at tt and falls outside the 30 %, as does the step without its 0.5 pF.

The figures below are those that `python -m ladcc.checks.benches` printed for the netlist of commit dbcee82.

| Comparison | Limit | tt |
|---|---|---|
| `rx_ohm` against \|R0/(1 + T)\| | 10 % | 45.62 against 45.32 Ohm |
| `rx_deg` against the phase of R0/(1 + T) | 10 deg | 79.4 against 79.1 deg |
| \|T\| at 1 MHz against the probe | 10 % | 6.633 against 6.744 |
| phase of T at 1 MHz against the probe | 5 deg | -87.6 against -87.7 deg |
| `pm_deg` against the probe | 3 deg | 68.33 against 68.41 deg |
| `ugf_mhz` against the probe | 10 % | 5.76 against 5.83 MHz |
| `in_pa` against the channel noise sum | a factor of 1.5 | 15.96 against 14.47 pA/rtHz |
| `rise_first_ns` against 2.2 R C at Z | 30 % | 1.419 against 1.650 ns (1001.6 Ohm, 0.5 pF and 248.8 fF) |

A factor of 2 in either magnitude fails its comparison. The real part of Vx/Ix, about a fifth of the magnitude at tt, fails the first two. A current taken out of X turns `rx_deg` by 180 degrees, and a loop of the wrong sign turns the phase of T and `pm_deg`. The check exits with 1 on a mismatch and with 2 when a run fails or a figure is missing. pytest runs it at tt.

### Results on the schematic

Until the layout of step 6 exists, sign-off holds every row on the schematic as its `ROW/schematic` item. Each `ROW` item fails with "ccii has no layout yet" and stays on the open list through its locked row. The table comes from `build/signoff/ladcc/spec/table.md` of `.ci/run` (signoff 1.6c) in a clean clone of commit dbcee82. The worst corner is the one nearest the limit, and for a row without a limit the greatest value.

| Row | Limit | Worst | Corner | Nine corners | Status |
|---|---|---|---|---|---|
| `current_gain` | 0.95 to 1.05 | 1.024 | `ss_hot` | 1.002 to 1.024 | met |
| `current_bandwidth` | at least 150 MHz | 230.2 MHz | `fs_hot` | 230.2 to 451.7 MHz | met |
| `x_resistance` | at most 100 Ohm | 85.6 Ohm | `ss_hot` | 21.3 to 85.6 Ohm | met |
| `offset_sigma` | at most 5 mV | 1.67 mV | `tt`, 40 samples | | met |
| `tia_bandwidth` | at least 20 MHz | 148.7 MHz | `fs_hot` | 148.7 to 251.4 MHz | met |
| `supply_current` | at most 1.5 mA | 0.837 mA | `ff_cold` | 0.570 to 0.837 mA | met |
| `swing_gain_min` | at least 0.95 | 0.960 | `ff_cold` | 0.960 to 0.975 | met |
| `swing_gain_max` | at most 1.05 | 1.017 | `ss_cold` | 1.004 to 1.017 | met |
| `swing_x_resistance` | at most 100 Ohm | 75.4 Ohm | `ss_hot` | 25.0 to 75.4 Ohm | met |
| `current_peaking` | at most 1 dB | 0.083 dB | `ss_cold` | 0.000 to 0.083 dB | met |
| `phase_margin` | at least 55 deg | 65.8 deg | `ff_hot` | 65.8 to 71.5 deg | met |
| `startup` | 0.95 to 1.05 | 0.986 | `fs_cold`, 0.1 us ramp | 0.986 to 1.011 (both ramps) | met |
| `current_gain_load` | 0.95 to 1.05 | 1.034 | `ss_cold`, 800 Ohm | 0.985 to 1.034 (800 and 1250 Ohm) | met |
| `thd` (stretch) | at most -40 dB | -39.2 dB | `sf_cold` | -47.2 to -39.2 dB | missed at `ss_cold` and `sf_cold` |
| `x_noise` (stretch) | at most 10 pA/rtHz | 17.6 pA/rtHz | `ff_hot` | 14.0 to 17.6 pA/rtHz | missed |
| `area` (stretch) | at most 10000 um2 | | | | not measured, no layout |
| `voltage_gain` | none | | | 0.974 to 0.978 | printed |
| `voltage_bandwidth` | none | | | 4.23 to 10.27 MHz | printed |
| `step_rise`, 0.25 mA | none | 3.30 ns | `ss_hot` | 1.58 to 3.30 ns | printed |
| `step_rise`, 0.5 mA | none | 6.96 ns | `ss_hot` | 3.12 to 6.96 ns | printed |
| `step_settle`, 0.25 mA | none | 14.8 ns | `fs_hot` | 4.42 to 14.8 ns | printed |
| `step_settle`, 0.5 mA | none | 19.5 ns | `fs_hot` | 7.55 to 19.5 ns | printed |
| `step_overshoot`, 0.25 mA | none | 18.8 % | `sf_hot` | 0.00 to 18.8 % | printed |
| `step_overshoot`, 0.5 mA | none | 14.2 % | `ff_cold` | 4.0 to 14.2 % | printed |

The step rows' ranges come from the run below with the schematic load. In `signoff run` the `step` bench loads Z with the extracted `res_load1k`, 1020.8 Ohm at tt with its wiring against 1001.6 Ohm for the schematic, so its figures differ by about 1 %.

The figures that no row holds are below, from `signoff sim signoff/ladcc.toml` with all twelve benches, `--schematic -j 6`, on the netlist of commit dbcee82. The offset is that of the nominal devices, without mismatch.

| Bench | Figure | Nine corners | Worst corner |
|---|---|---|---|
| `dc` | `offset_mv`, without mismatch | -3.57 to 3.95 mV | `ff_hot` |
| `current` | `phase_deg` at 100 kHz | -0.047 to -0.026 deg | `fs_hot` |
| `ports` | `rx_deg` | 77.7 to 80.1 deg | |
| `ports` | `ry_kohm` | 4953 to 5356 kOhm | `ss_cold` |
| `ports` | `rz_kohm` | 13.2 to 22.6 kOhm | `ff_cold` |
| `tia` | `zt_kohm` at 100 kHz | 1.002 to 1.024 kOhm | |
| `loop` | `ugf_mhz` | 4.11 to 8.42 MHz | `ss_hot` |
| `loop` | `crossings` | 1 at every corner | |
| `swing` | \|Iz/Ix\| at 100 kHz at -0.5 / -0.25 mA | 0.872 to 0.934 / 0.939 to 0.970 | `fs_hot` / `sf_cold` |
| `swing` | \|Iz/Ix\| at 100 kHz at 0.25 / 0.5 mA | 0.988 to 0.999 / 0.926 to 0.981 | `fs_hot` |
| `swing` | change of Vx - Vy at -0.5 / 0.5 mA | -2.18 to -1.26 / 2.25 to 6.22 mV | `sf_hot` |
| `thd` | `h2_db` / `h3_db` | -51.3 to -40.1 / -51.7 to -46.1 dB | `sf_cold` / `ss_cold` |
| `thd` | `out_vpp` | 0.497 to 0.506 V | |
| `noise` | `in_pa` | 14.0 to 17.6 pA/rtHz | `ff_hot` |
| `step` | `rise_first_ns`, 0.25 / 0.5 mA | 1.13 to 1.85 / 1.38 to 2.40 ns | `ff_hot` / `ss_hot` |

The full swing is met on the schematic since the Z-tracking hold of step 5a ("Conveyor topology study", section "Candidate 4: Z-tracking hold"), where the held-drain conveyor of step 4c read 0.881. The study also records what no row of sign-off sees: over 40 mismatch samples the least chord gain falls below 0.95 in one sample at three -40 C corners (0.946 at sf and ff -40 C), and at -0.5 mA the Iz/Ix bandwidth is only 27 MHz at fs 85 C, because a change of Z reaches the top mirror's input through the selector. The output resistance at Z is 13.2 kOhm (`ff_cold`) to 22.6 kOhm (`ss_hot`), against the 40 kOhm that the sizing of step 5 must reach (review finding R5-1), and Iz/Ix stays above 1 because the mirrors' rest over-copy outweighs the loss into it. The nominal offset of up to 4.0 mV at the corners adds to the mismatch sigma of 1.67 mV, and the row holds only the sigma.

The distortion is mostly the 2nd harmonic and is worst at -40 C, as review finding R5-5 found. A 0.5 Vpp signal stays between the floor and the ceiling, so the tracking does not help it. The noise comes from the two mirrors, the hold and return sources at their inputs and the pb line, whose reference branch runs at 16 units so that its own noise reaches Z through the 24 pb units at the mirror inputs with a gain of 1.52 at tt (18.6 to 23.7 pA/rtHz with the branch at 4 units).

The step out of X, where the top mirror takes the step, is the slow edge, as on the held-drain conveyor: at tt its rise is about 2.4 ns against 1.4 ns into X, and the overshoot reaches 18.8 % at `sf_hot`. No row holds the step response.

## Faults

Each fault is a patch in `tests/faults/` that `signoff` applies to a copy of the project and must see caught.

| Fault | Patch | Must fail |
|---|---|---|
| guard ring metal spacing below the rule | `ring_metal_spacing.patch` (a 0.10 um slot in the ring's met1, against 0.14 um for m1.2) | `drc` |
| guard ring deleted from every test cell | `ring_deleted.patch` (`ringed()` draws the ring into a scratch cell and deletes it) | `make rings` |

## Review studies

`make studies` runs the short decks in `doc/studies/` that check the cases of the design review's second set (R2-1 and R2-3 in `doc/design_review.rst`). They run outside CI and print their figures.

`make studies` then runs `make studies-bias`, the study of the bias reference (R4-1), which is described in `doc/studies/bias.rst`. It runs the benches of `doc/studies/bias/bias.toml` with `signoff sim --schematic` at the nine corners of the specification, once with the kit's res_xhigh_po model and once per corner with the body's temperature coefficient emulated, and writes `doc/studies/bias_tables.rst` with `python -m ladcc.studies.collect`. The factor of each corner comes from `python -m ladcc.studies.tempco factors`, and `python -m ladcc.studies.tempco check` compares the simulated resistor with the kit's equations at ss -40 C. The target fails when a run fails or when a row of the study's configuration is not met. It takes under a minute on four cores.

`make studies` also runs `make studies-amp`, the error amplifier study of build step 4a (`doc/studies/amp.rst`). It simulates the benches in `doc/studies/amp/` with `signoff sim` at the nine corners and 40 mismatch samples, on four cores in about half a minute, and rewrites the generated tables in `doc/studies/amp_tables.rst`. A failed run or a figure that is not a number stops it before the tables are replaced.

`make studies` finally runs `make studies-topology`, the conveyor topology study of build steps 4b and 5a (`doc/studies/topology.rst`). It runs the benches of `doc/studies/topology/topology.toml` for every candidate file `doc/studies/topology/ccii_NAME.spice`, at the nine corners with the kit's resistor model and with the emulated coefficient, and rewrites `doc/studies/topology_tables.rst`. The Z-tracking candidate also runs its large-signal, latch, supply, noise, distortion and swing-point benches with both models, and with the kit's model its junction areas, mismatch samples at six corners and selector offsets (`make topology-more-track`). A missed row is reported in the tables and does not stop the target, while a run that gives no figures does. `TOPO_JOBS` sets the cores of each run (4 unless set).

## Monte Carlo of the offset

`make mc` runs the `dc` bench at tt over far more mismatch samples than the 40 of `offset_sigma`, outside CI. It calls `signoff sim` with `MC_SAMPLES` samples on `MC_JOBS` cores (300 and 4 unless set), and a second time with 40 samples. `python -m ladcc.studies.mc` then reads `offset_mv` and `idd_ma` from every sample's `run.log` and the seed from its deck, compares the first 40 samples with the short run, and writes `doc/studies/mc_report.rst`. The exit status of `signoff sim` is ignored because a missed row also gives 1. The target fails instead when a sample folder is missing, or when its log reports an ngspice error or does not hold each figure exactly once as a number.

For the Z-tracking conveyor of commit 9f0a046 the 300 samples gave an offset sigma of 1.631 mV and a worst sample of 6.02 mV, and the first 40 gave 1.669 mV, the figure of sign-off's own 40 samples. The target took about 20 s with `MC_JOBS=6`. Sample K runs with seed K whatever the number of samples, so the first 40 samples of `make mc` and the 40 of `signoff run` are the same samples. That was seen once, sample for sample, against `signoff run --only spec`, and `make mc` compares them with a 40-sample `signoff sim` on every run.

## Open items

`signoff/pending` lists every row, cell and fault of the statement of work that is not met or not built yet. CI prints it. No release is cut while it holds a row.

## CI time

CI must finish within 60 minutes on a 2-core machine, and the target is 45. The figures below come from one run of `.ci/run` on a clean clone of commit "Pending reasons and make mc report on the final Z-tracking netlist" (ebb94d5), pinned to two cores with `taskset -c 0,1`, with `SIGNOFF_FLAGS="-j 2"` and an empty HOME. The sign-off steps are the seconds that `report.json` gives for each check. The spec step grew from 89 s at step 4d with the new `load` bench and the larger Z-tracking netlist, whose operating points are now found by source stepping.

| Step | Seconds |
|---|---|
| whole `.ci/run`, wall time | 464 |
| pytest (823 tests) | 90 |
| sign-off `drc` | 22.3 |
| sign-off `lvs` | 12.9 |
| sign-off `pex` | 17.6 |
| sign-off `spec` (twelve benches at nine corners, `startup`, `step` and `load` twice, `dc` over 40 samples) | 327.2 |
| sign-off `faults` (two faults) | 16.6 |
| sign-off `lock` | 0.2 |

The resistance and capacitance checks and the bench check inside pytest run `signoff extract`, `signoff sim` and ngspice. `make studies` runs outside CI and took 21.6 minutes with `TOPO_JOBS=6` from a clean clone of commit 3ba8853, the Z-tracking candidate taking most of it. `make mc` took about 20 s on six cores.
