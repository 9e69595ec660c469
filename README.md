# resonant-ladder

resonant-ladder is a single-ended distributed amplifier hard block in IHP SG13G2 for the receive path of an optical-link chip, placed behind the transimpedance stage. Four npn13G2 cascode cells tap a gate line and feed a drain line, both lumped 50 ohm coil ladders, and give at least 7 dB of flat gain from 1 to 16 GHz between 50 ohm ports over 2.375 to 2.625 V and -40 to 105 C. A beta-helper mirror with an exact-density replica sets the cell currents from a 100 uA reference, and an enable pin switches the bias. Every npn13G2 of the block, bias included, stays under 1.5 V of Vce and within 1.0 V of reverse Vbe in every state, edge and supply ramp, rising or falling. The block uses under half of the kit's recommended MIM area for a whole chip, because its decoupling is on HV nmos.

The line values, terminations and tap trims come from parasitic-aware simulated annealing (the Python package `ladder`). It scores candidates on a transfer-matrix cascade of cell two-ports taken from ngspice on the extracted rl_cell at its bias in the whole amplifier, lossy coils with their shunt capacitance, the extracted port blocks and terminations, rl_bias as a three-port that joins the two line ends, and the bench supply feed. Each candidate is judged at the worst of tt and the slow and fast corners at their supply and temperature ends, noise figure included. The worst place is scored again with every coil 5% long and short at Q 8 and 12, and the quiescent supply power is guarded. Each seed anneals from four starts with a step for each variable that adapts to its acceptance (Corana and others, 1987), and CMA-ES polishes the best; eight seeds run side by side. The annealer writes every value it chooses into the netlists and its record, and the gdstk layout script draws the five leaf blocks from the same record. The winner is confirmed in ngspice on the extracted core. A model of errors and noise, built from the same cascade with every block simulated at the corner being judged, carries the full-band spectra and noise of the datasheet and is held to the transistors by two rows.

## 1. Block diagram

```
                  gate line (coils lgi, lg x3, lgo)
 in -lpi-+-||-+-lgi-+---lg---+---lg---+---lg---+-lgo-+--- RG ---+ vgb
         |Cblk|     |        |        |        |     |          |
       plate  arm  xc1      xc2      xc3      xc4   arm         CG   rl_bias <- iref, en
                    |        |        |        |                    (vgb, vcas)
 vcc -+- CD - RD -+-ldi-+---ld---+---ld---+---ld---+-ldo-+-||-+-lpo- out
      |           |                                      |Cblk|
      +-Lch - Rch-+ (constant-resistance back end)      arm  plate
                  drain line (coils ldi, ld x3, ldo)
```

Each end of both lines carries an m-derived shunt arm (coil and MIM) with m between 0.4 and 0.8 against the section it ends. The 50 pF port blocks hold both ports at 0 V. The drain line takes all its DC through Rch, two drawn rppd units in rl_dterm, in series with the choke Lch. The two sum to RD, and with CD = Lch/RD^2 they form a constant-resistance back end. The choke carries 55% of RD, so the drain bias rests less on the coil's own DC resistance.

The bias (rl_bias) mirrors iref through HV MOS into a replica that runs at the density of one cell emitter, so the cell current is 27 times iref at every corner. A collector-base clamp holds the helper's reverse Vbe when vcc collapses. vcas sits at the mean of vcc and the drain-line DC less a drop set by a ratio of Vbe over rppd, so each cascode midpoint follows the choke drop. With en low the replica base is lifted, the cells keep about 1% of their current and vcas steps down, which centres both devices of each cell near 1.3 V. The plan and its derivations are in doc/design_notes.rst, section 2.

## 2. Ports

The top level `rl_amp` (top/rl_amp.spice) has the following ports.

| Port | Direction | Description |
|---|---|---|
| in | input | RF input, 50 ohm, AC coupled on chip, 0 V DC |
| out | output | RF output, 50 ohm, AC coupled on chip, 0 V DC |
| vcc | supply | 2.5 V, 2.375 to 2.625 V |
| gnd | ground | Substrate and emitter return, joined directly to the ports' ground |
| iref | input | Bias reference, 100 uA into the pin |
| en | input | Enable, high at 1.2 V logic (1.08 to 1.32 V), tolerates vcc |

## 3. Operation

The amplifier is on while en is high, from 1.2 V logic (1.08 to 1.32 V at the corners) or tied to vcc. After en rises, the summed cell current settles within 50 ns (row settle). With en low, a copy of the reference lifts the replica base and the loop lowers vgb by the same step, so the cells keep about 1% of their current and no cascode midpoint floats, and vcas steps down to centre both devices of each cell. The supply may ramp from 0 V in 10 ns or in 1 us, with iref present, ramped with vcc or arriving late. It may also fall to 0 V in 10 ns or in 1 us with en and iref held. Every HBT stays under 1.5 V of Vce and within 1.0 V of reverse Vbe during either ramp, and after a rising ramp the current settles within 200 ns (rows powerup_vce_max, powerup_vbe_reverse and powerup_settle). iref is 100 uA into the pin, and the cell current follows it, 27 times, so a 10% step of iref moves the cells by 8 to 12% (row iref_step). A missing reference is taken as en low, and a keep-alive current holds the off state until iref arrives. doc/datasheet.rst gives the operation, conditions and characteristics as a datasheet.

## 4. Results

The figures below are the worst of each row over the tt, slow_cold and fast_hot corners, each at the four supply and temperature extremes, and over 8 mismatch samples at tt where the row asks for them. They come from the extracted layout of all five leaf blocks (capacitance only, with the coils and lines lumped outside the core), from the run `signoff run signoff/resonant_ladder.toml` of 2026-12-23 13:03, whose last line was SIGNOFF PASS. The model rows compare the model of errors and noise with the same extracted transistors at each corner.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Mean S21, 1 to 16 GHz, tt alone | at least 7 dB | 9.78 dB | tt |
| Ripple, tt alone | at most 3 dB | 1.56 dB | tt |
| Mean S21, 1 to 16 GHz | at least 7 dB | 8.22 dB | slow_cold, 105 C, 2.375 V |
| Ripple, 1 to 16 GHz | at most 3 dB | 2.25 dB | slow_cold, 105 C, 2.375 V |
| S11, 1 to 16 GHz | at most -8 dB | -9.41 dB | fast_hot, -40 C, 2.625 V |
| S22, 1 to 16 GHz | at most -8 dB | -9.27 dB | fast_hot, 105 C, 2.625 V |
| Group-delay variation | at most 25 ps | 20.3 ps | slow_cold, 105 C, 2.375 V |
| Stability factor mu, 0.1 to 60 GHz | above 1 | 1.0143 | fast_hot, 105 C, 2.375 V |
| Eye height, 10 Gb/s PRBS7 | at least 250 mV | 485 mV | slow_cold, 105 C, 2.375 V |
| Eye width | at least 0.7 UI | 0.880 UI | fast_hot, -40 C, 2.375 V |
| Bias settling after enable | at most 50 ns | 33.0 ns | slow_cold, 105 C, 2.625 V |
| Noise figure at 8 GHz | at most 7 dB | 5.97 dB | slow_cold, 105 C, 2.375 V |
| Supply power, quiescent, tt | at most 40 mW | 31.3 mW | tt |
| Supply power, PRBS7, tt | at most 40 mW | 37.7 mW | tt |
| Largest cell Vce, PRBS7 | at most 1.5 V | 1.30 V | slow_cold, 105 C, 2.625 V |
| Largest cell Vce, off, enabling, on, disabling | at most 1.5 V | 1.43 V | slow_cold, -40 C, 2.625 V |
| Bias-loop kick overshoot, on and off | at most 20% | 15.7% | fast_hot, -40 C, 2.625 V |
| Mean S21, mismatch | at least 7 dB | 9.33 dB | tt, 8 samples |
| Ripple, mismatch | at most 3 dB | 1.62 dB | tt, 8 samples |
| Model against transistors, mean S21, 1 to 16 GHz | at most 0.7 dB | 0.0023 dB | fast_hot |
| Mean S21, 1 to 20 GHz (stretch) | at least 7 dB | 7.65 dB | slow_cold, 105 C, 2.375 V |
| Noise figure at 8 GHz (stretch) | at most 5 dB | 5.97 dB, missed | slow_cold, 105 C, 2.375 V |

The project adds its own rows for breakdown, reverse Vbe, power-up, the power margin, the reference ratio and the model over the whole band, judged in the same run on the extracted core.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Largest bias HBT Vce, whole enable run | at most 1.5 V | 1.39 V | tt, 105 C, 2.625 V |
| Largest Vce of every HBT, vcc rising and falling in 10 ns and 1 us, iref held, ramped or late | at most 1.5 V | 1.41 V | slow_cold, -40 C, 2.625 V |
| Largest reverse Vbe of every HBT, the same ramps | at most 1.0 V | 0.710 V | slow_cold, 105 C, 2.625 V |
| Largest reverse Vbe of every HBT, whole enable run | at most 1.0 V | 0 V (no junction reversed) | every place |
| Settling after the supply ramp | at most 200 ns | 39.0 ns | slow_cold, -40 C, 2.375 V |
| Supply power, PRBS7, tt (power margin) | at most 39 mW | 37.7 mW | tt |
| Least cell Vce, PRBS7, last two periods | at least 0.4 V | 0.401 V | fast_hot, -40 C, 2.625 V |
| Cell current change for a 10% iref step | 8 to 12% | 9.36 to 9.70% | fast_hot, -40 C, 2.625 V and slow_cold |
| Model S21 against transistors, 0.1 to 60 GHz where above -20 dB | at most 0.5 dB | 0.077 dB | slow_cold |

Each drawn block also has a configuration of kind analog with one row of its own. In the runs of 2026-12-23 12:51 (rl_cell, rl_gterm and rl_dcblock) and 2026-12-24 15:33 (rl_bias and rl_dterm) each ended SIGNOFF PASS with zero DRC errors and an LVS match, and the worst value over its corners, on the block's extracted layout, is given. The MIM area is the one `make layout` prints for the drawn blocks.

| Block | Row | Worst | Area | MIM | Wiring |
|---|---|---|---|---|---|
| rl_cell | gm at 1 GHz, at least 24.6 mS | 30.8 mS | 2,174 um2 | 693 um2 (four cells) | 51 fF |
| rl_gterm | RG between 26 and 96 ohm | 53.1 to 62.5 ohm | 100 um2 | 11 um2 | 3 fF |
| rl_dterm | back-end S11, 1 to 16 GHz, at most -10 dB | -12.38 dB | 39,183 um2 | 1,327 um2 | 2,042 fF |
| rl_dcblock | series C at 1 GHz, at least 42.2 pF | 45.2 pF | 35,970 um2 | 33,348 um2 (two blocks) | 371 fF |
| rl_bias | input-device Vce it sets, 0.45 to 1.35 V | 0.625 V | 63,269 um2 | 15,060 um2 | 1,447 fF |

The block's MIM comes to 85,865 um2, under the 87,400 um2 that is half of the kit's recommended total for a whole chip (rule MIM.gR, 174,800 um2). It was 148,073 um2 before the vcc decoupling and most of CG moved to HV nmos.

The sizing flow itself was measured as follows, in the `make anneal` run whose record is runs/anneal/winner_tt.toml. Each score takes the worst of five places and rescores the worst place at four coil cases.

| Figure | Value |
|---|---|
| Seeds | 8 side by side, one process a core, 20,000 evaluations each (four adaptive anneals of 3,500, then 6,000 of CMA-ES polish) |
| Wall time | 7.0 minutes for the seeds on 8 cores, plus 70 s of ngspice characterisation at the five places; 8.4 minutes for the whole target |
| Cost of the seeds | 22.85 (kept) to 24.38 |
| One score, five places and four coil cases with noise | 20.0 ms (15.6 ms with the end networks reused) |
| One ngspice .sp run of the whole amplifier, measured in the same run | 3.20 s |

The search was compared with the earlier geometric annealer on one cost frozen for the comparison (the five-place cost of the earlier blocks), in the recorded run runs/effort/effort.toml (`make effort`, five seeds a method on 20,000 evaluations and one reference seed on 100,000). The best cost known for that function is 18.469, from the reference seed.

| Method | Final cost of the five seeds | Evaluations to within 1% of 18.469 | Wall time a seed |
|---|---|---|---|
| Geometric annealer, 20,000 | 18.78 to 27.19, three seeds in a second basin | never | 244 to 260 s |
| Adaptive starts and CMA-ES, 20,000 | 18.53 to 18.61 | 6,877 to 15,812, median 13,962 | 239 to 252 s |

The whole sign-off run above took 11.6 minutes on 8 cores, with the unit tests running beside it. The whole CI, `bash .ci/run` on a clean clone with an empty HOME, took 14.6 minutes wall and 78 CPU minutes on 8 cores with nothing else running, and ended with rc 0 (2026-12-23), with 421 unit tests passed and 2 listed misses (signoff/pending).

Planted faults: a choke given the back-arm coil's value (caught by s21_ripple_typ), the cascode-base MIM of rl_cell entered at the size of a line trim in both schematic and drawing (caught by mu_min; it also moves the model's mu from 1.015 to -0.65 on an earlier sizing), the emitter resistor of rl_cell entered at a tenth of its drawn width (caught by LVS of rl_cell) and a Via1 row left out of the rl_cell emitter in the layout script (caught by LVS of rl_cell).

The runs outside CI are recorded under runs/ with the command that made them, on the same extracted layout. With the choke's own resistance at half and all of its model value every sparam row holds. With every coil 5% long or short at Q 8 and 12 every sparam row holds but one: every coil 5% long at Q 8 gives 25.22 ps of group-delay variation at slow_cold, 105 C, 2.375 V, and there the input device falls to 0.384 V under the PRBS7 against the 0.4 V of row vce_min_signal (runs/coil/). Both stay on signoff/pending. The largest input swing at which every HBT stays under 1.5 V is given in the datasheet from runs/overdrive/, with the reference range from runs/iref/ and the linearity, supply rejection and off state from runs/characteristics/.

Open items stand in signoff/pending, which CI prints. The worst-corner margin of mu (0.014) is below the 0.022 of an earlier schematic design, for the reason in doc/design_notes.rst, section 1.23.

## 5. Set-up and use

The project needs the following tools on the machine. `.ci/run` installs the rest.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list |
| ngspice 45 | Every simulation, one thread a run |
| IHP SG13G2 0.3.0 under `$PDK_ROOT` | Device models |
| Python 3.11 | The package `ladder` with numpy, scikit-rf, matplotlib and gdstk from PyPI |
| KLayout, Magic and Netgen | DRC, extraction and LVS inside `signoff` |

Two commands do the whole set-up from a clean clone. Each first makes the Python environment in .venv/ if it is missing, which takes about a minute.

```
make typical     # main job: draw the blocks, then every bench at tt
make test        # unit tests of the sizing flow, the measurements and the benches
```

`make typical` writes the PRBS7 stimulus, draws the five blocks into build/gds/, and runs each bench (sparam, noise, eye, enable, powerup and model) at the typical corner through `signoff sim`, which extracts the drawn blocks. A bench whose rows name supply and temperature ends runs at the four ends of tt as well, and the sparam bench adds its 8 mismatch samples. Each bench first says how long it runs, because ngspice prints nothing meanwhile. The whole target takes about TYPICAL_MIN minutes on 8 cores. `make test` runs TEST_COUNT unit tests in about TEST_MIN minutes.

Each bench leaves its results in build/signoff/resonant_ladder.sim.BENCH/spec/: table.md with one line a row, values.csv with every judged value and its place, and one folder a place holding the deck, the ngspice log and any waveform. The command also prints one line a row, for example

```
row s21_mean, met: 8.10 dB (at least 7) at slow_cold temp=105 vdd=2.375; 7 values from 8.1 to 9.37
```

which gives the row, whether it was met, its worst value against its limit, the place of that value, and the spread over the places and samples that ran. `signoff run` judges every row at every corner and writes the same tables under build/signoff/resonant_ladder/.

The other targets are listed below.

| Target | Does |
|---|---|
| `make layout` | Draws the five leaf blocks into build/gds/ and prints each block's MIM area and the amplifier's total |
| `make layout-png` | Redraws doc/core_layout.png from the GDS |
| `make tables` | npn13G2 tables into runs/tables/ |
| `make anneal` | Draws and extracts the blocks, runs eight seeds side by side (four adaptive anneals each, then a CMA-ES polish) on the worst of five corner places with coil tolerance and supply power, and rewrites top/rl_lines.spice, the sized netlist lines and the record |
| `make effort` | The sizing-effort comparison of the earlier annealer and the present search on one frozen cost, into runs/effort/ |
| `make sim-BENCH CORNER=NAME` | One bench at one corner (sparam, noise, eye, enable, powerup, model) |
| `make signoff` | The whole sign-off of the amplifier |
| `make datasheet` | Redraws the datasheet plots in doc/plots/ and its table doc/datasheet_values.rst from the last `make signoff` |
| `make touchstone` | Writes the model with its noise parameters at tt and at every supply and temperature end of each corner, as build/touchstone/rl_amp_CORNER_SUPPLY_TEMP.s2p |
| `make linearity`, `make supply`, `make offstate` | Compression and OIP3, supply rejection and step, and the off state, into runs/characteristics/ |
| `make coil`, `make overdrive`, `make iref` | The coil tolerance, overdrive and reference-range runs, into runs/coil/, runs/overdrive/ and runs/iref/ |
| `make pending` | Prints the open items |

The crossings run (passives against transistors) is `signoff sim runs/crossings/crossings.toml BENCH --corner NAME`; its figures, in doc/design_notes.rst, section 4, are for the design of section 1.18 there, and it was not repeated for the present sizing. CI runs `bash .ci/run`, which installs the packages, runs the tests and `signoff run` on each configuration in signoff/, and prints signoff/pending.

## 6. Files

| Folder | Contents |
|---|---|
| cells/ | Leaf blocks rl_cell, rl_bias, rl_gterm, rl_dterm, rl_dcblock |
| top/ | Coil model, top level and the generated line values |
| benches/ | Testbenches sparam, noise, eye, enable, powerup, linearity and supply, the shared supply feed and starting point, and one short bench for each drawn block |
| ladder/ | Device tables, cell extraction, cascade, annealer, PRBS7 and eye measurement |
| layout/ | The gdstk layout script and the PNG generator |
| signoff/ | Sign-off configurations (the amplifier and one per drawn block), the locked limits and the pending list |
| runs/ | Device tables, the annealing and effort records, and the configurations and results of the runs outside CI |
| tests/ | Unit tests, their inputs (cases/) and the planted faults (faults/) |
| doc/ | Design notes, the design review and a picture of the drawn core |

The package `ladder` is split along the data flow of the sizing run, from the netlists and kit values to the written netlists and record. It has one command line, `python3 -m ladder COMMAND`, whose commands are anneal, effort, cells, tables, prbs, eye-post, linearity-post, model, model-bench and datasheet. Its modules are listed below.

| Module | Holds |
|---|---|
| netlist | The reader of schematic and extracted netlists of kit devices, as subcircuits of devices. |
| kit | The corner headers of the SG13G2 models from the limits file, and a plain ngspice runner. |
| passives | The MIM, rppd and wire-load values of the kit, fitted from one ngspice run at a corner. |
| characterise | The whole amplifier's operating point and S parameters, each cell's Y parameters and chain noise at its bias there, the ports of rl_bias, and the older fixed-current cell fixture. |
| twoport | Two-port, nodal and noise-correlation algebra over frequency, with no knowledge of the amplifier. |
| topology | The rl_amp instances that the cascade mirrors, the coil model and the m-derived line ends. |
| cascade | The two-line transfer with its noise columns and the coupled line ends, and the sized amplifier that the cost scores. |
| model | The model of errors and noise at one corner, its comparison with the transistors, and its Touchstone and curve files. |
| annealer | Simulated annealing over named variables with a step for each variable that adapts to its acceptance, run from several starts, and a CMA-ES polish, each with a fixed seed and a count of evaluations. The earlier geometric annealer stays for the effort comparison. |
| cost | The annealer variables, the starting design and the weighted cost, worst over several corners, with the coil tolerance and supply power guards. |
| drawn | The drawn sizes of a design, snapped to the drawing grid, the constant-resistance back end, and the values at a corner. |
| record | The writer and reader of the sized netlist values, and the winner record. |
| sizing | The sizing run, from the extracted blocks at five corner places to the written netlists and record, seeds side by side. |
| datasheet | The datasheet plots and its table of electrical characteristics, from a sign-off run. |
| cli | The command line, with one command for each tool of the package. |
| eye | The eye height and width of a PRBS7 waveform, measured against the sent pattern. |
| eye_post | The eye figures of an eye testbench run, printed for the sign-off post step. |
| linearity | The compression point and OIP3 of the linearity testbench, from its tone waveforms. |
| prbs | The PRBS7 pattern and the piecewise-linear source of the eye testbench. |
| tables | The npn13G2 tables of gm, ft, input capacitance and delay against collector current. |

Open items are listed in signoff/pending, which CI prints.
