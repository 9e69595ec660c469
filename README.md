# resonant-ladder

resonant-ladder is a single-ended distributed amplifier hard block in IHP SG13G2 for the receive path of an optical-link chip, placed behind the transimpedance stage. Four npn13G2 cascode cells tap a gate line and feed a drain line, both lumped 50 ohm coil ladders, and give at least 7 dB of flat gain from 1 to 16 GHz between 50 ohm ports over 2.375 to 2.625 V and -40 to 105 C. A beta-helper mirror with an exact-density replica sets the cell currents from a 100 uA reference, and an enable pin switches the bias. Every npn13G2 of the block, bias included, stays under 1.5 V of Vce in every state, edge and supply ramp.

The line values, terminations and tap trims come from parasitic-aware simulated annealing (the Python package `ladder`). It scores candidates on a four-row transfer-matrix cascade of cell two-ports taken from ngspice on the extracted rl_cell, lossy coils with their shunt capacitance, the extracted port blocks and terminations, the bias drain path and the bench supply feed. The annealer writes every value it chooses into the netlists and its record, and the gdstk layout script draws the five leaf blocks from the same record. The winner is confirmed in ngspice on the extracted core.

## 1. Block diagram

```
                  gate line (coils lgi, lg x3, lgo)
 in -lpi-+-||-+-lgi-+---lg---+---lg---+---lg---+-lgo-+--- RG ---+ vgb
         |Cblk|     |        |        |        |     |          |
       plate  arm  xc1      xc2      xc3      xc4   arm         CG   rl_bias <- iref, en
                    |        |        |        |                    (vgb, vcas)
 vcc -+- RD - CD -+-ldi-+---ld---+---ld---+---ld---+-ldo-+-||-+-lpo- out
      |           |                                      |Cblk|
      +--- Lch ---+ (constant-resistance back end)      arm  plate
                  drain line (coils ldi, ld x3, ldo)
```

Each end of both lines carries an m-derived shunt arm (coil and MIM) with m between 0.4 and 0.8 against the section it ends. The 50 pF port blocks hold both ports at 0 V. The drain line takes all its DC through the choke Lch, whose series resistance equals RD, so RD with CD = Lch/RD^2 forms a constant-resistance back end.

The bias (rl_bias) mirrors iref through HV MOS into a replica that runs at the density of one cell emitter, so the cell current is 29 times iref at every corner. vcas sits at the mean of vcc and the drain-line DC less a drop set by a ratio of Vbe over rppd, so each cascode midpoint follows the choke drop. With en low the replica base is lifted, the cells keep about 1% of their current and vcas steps down, which centres both devices of each cell near 1.3 V. The plan and its derivations are in doc/design_notes.rst, section 2.

## 2. Ports

The top level `rl_amp` (top/rl_amp.spice) has the following ports.

| Port | Direction | Description |
|---|---|---|
| in | input | RF input, 50 ohm, AC coupled on chip, 0 V DC |
| out | output | RF output, 50 ohm, AC coupled on chip, 0 V DC |
| vcc | supply | 2.5 V, 2.375 to 2.625 V |
| gnd | ground | Substrate and emitter return |
| iref | input | Bias reference, 100 uA into the pin |
| en | input | Enable, high at 1.2 V logic (1.08 to 1.32 V), tolerates vcc |

## 3. Results

The figures below are the worst of each row over the tt, slow_cold and fast_hot corners, each at the four supply and temperature extremes, and over 8 mismatch samples at tt where the row asks for them. They come from the extracted layout of all five leaf blocks (capacitance only, with the coils and lines lumped outside the core), from the run `signoff run signoff/resonant_ladder.toml` of 2026-12-23, whose last line was SIGNOFF OPEN with only the model row open.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Mean S21, 1 to 16 GHz, tt alone | at least 7 dB | 9.35 dB | tt |
| Ripple, tt alone | at most 3 dB | 1.27 dB | tt |
| Mean S21, 1 to 16 GHz | at least 7 dB | 7.80 dB | slow_cold, 105 C, 2.375 V |
| Ripple, 1 to 16 GHz | at most 3 dB | 1.95 dB | slow_cold, -40 C, 2.375 V |
| S11, 1 to 16 GHz | at most -8 dB | -9.47 dB | fast_hot, -40 C, 2.625 V |
| S22, 1 to 16 GHz | at most -8 dB | -9.37 dB | fast_hot, 105 C, 2.625 V |
| Group-delay variation | at most 25 ps | 21.1 ps | fast_hot, 105 C, 2.375 V |
| Stability factor mu, 0.1 to 60 GHz | above 1 | 1.0145 | slow_cold, -40 C, 2.375 V |
| Eye height, 10 Gb/s PRBS7 | at least 250 mV | 462 mV | slow_cold, 105 C, 2.375 V |
| Eye width | at least 0.7 UI | 0.858 UI | fast_hot, 105 C, 2.375 V |
| Bias settling after enable | at most 50 ns | 30.8 ns | slow_cold, 105 C, 2.625 V |
| Noise figure at 8 GHz | at most 7 dB | 6.18 dB | slow_cold, 105 C, 2.375 V |
| Supply power, quiescent, tt | at most 40 mW | 33.5 mW | tt |
| Supply power, PRBS7, tt | at most 40 mW | 38.9 mW | tt |
| Largest cell Vce, PRBS7 | at most 1.5 V | 1.32 V | slow_cold, 105 C, 2.625 V |
| Largest cell Vce, off, enabling, on, disabling | at most 1.5 V | 1.44 V | slow_cold, -40 C, 2.625 V |
| Bias-loop kick overshoot, on and off | at most 20% | 12.9% | fast_hot, -40 C, 2.625 V |
| Mean S21, mismatch | at least 7 dB | 9.05 dB | tt, 8 samples |
| Ripple, mismatch | at most 3 dB | 1.42 dB | tt, 8 samples |
| Model against transistors | at most 0.7 dB | not measured | the model is not built yet |
| Mean S21, 1 to 20 GHz (stretch) | at least 7 dB | 7.28 dB | slow_cold, 105 C, 2.375 V |
| Noise figure at 8 GHz (stretch) | at most 5 dB | 6.18 dB, missed | slow_cold, 105 C, 2.375 V |

The project adds its own rows for breakdown, power-up and the reference ratio, judged in the same run on the extracted core.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Largest bias HBT Vce, whole enable run | at most 1.5 V | 1.39 V | slow_cold, 105 C, 2.625 V |
| Largest Vce of every HBT, vcc ramped in 10 ns and 1 us, iref held, ramped or late | at most 1.5 V | 1.42 V | tt, -40 C, 2.625 V |
| Settling after the supply ramp | at most 200 ns | 33.5 ns | slow_cold, -40 C, 2.375 V |
| Least cell Vce, PRBS7, last two periods | at least 0.4 V | 0.433 V | slow_cold, 105 C, 2.375 V |
| Cell current change for a 10% iref step | 8 to 12% | 9.37% | fast_hot, -40 C, 2.625 V |

Each drawn block also has a configuration of kind analog with one row of its own. In the CI run below each ended SIGNOFF PASS with zero DRC errors and an LVS match, and the worst value over its corners is given.

| Block | Row | Worst | Area | Wiring |
|---|---|---|---|---|
| rl_cell | gm at 1 GHz, at least 24.6 mS | 30.8 mS | 2,197 um2 | 51 fF |
| rl_gterm | RG between 26 and 96 ohm | 46.9 ohm | 98 um2 | 3 fF |
| rl_dterm | back-end S11, 1 to 16 GHz, at most -10 dB | -11.35 dB | 64,706 um2 | 255 fF |
| rl_dcblock | series C at 1 GHz, at least 42.2 pF | 45.2 pF | 35,970 um2 | 371 fF |
| rl_bias | input-device Vce it sets, 0.45 to 1.35 V | 0.609 V | 58,207 um2 | 874 fF |

The sizing flow itself was measured as follows.

| Figure | Value | Run |
|---|---|---|
| Annealer evaluations | 150,000 | `make anneal` (seed 1), record in runs/anneal/winner_tt.toml |
| Annealer wall time | 139 s on one core | same record |
| One cascade score | 0.93 ms mean (0.59 ms with the end networks reused, 0.97 ms without) | same record |
| Passes against the drawn layout | 5 without settling, winner from the pass with most margin | design notes, section 1 |
| Whole sign-off run | 3.4 minutes on 8 cores | the run above |
| Whole CI, `bash .ci/run` | 5.7 minutes wall, 28 CPU minutes on 8 cores, rc 0 | a clean clone with an empty HOME, 2026-12-23 |

Planted faults: a choke given the back-arm coil's value (caught by s21_ripple_typ), the emitter resistor of rl_cell entered at a tenth of its drawn width (caught by LVS of rl_cell) and a Via1 row left out of the rl_cell emitter in the layout script (caught by LVS of rl_cell).

## 4. Set-up and use

The project needs the following tools on the machine. `.ci/run` installs the rest.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list |
| ngspice 45 | Every simulation, one thread a run |
| IHP SG13G2 0.3.0 under `$PDK_ROOT` | Device models |
| Python 3.11 | The package `ladder` with numpy, scikit-rf, matplotlib and gdstk from PyPI |
| KLayout, Magic and Netgen | DRC, extraction and LVS inside `signoff` |

Two commands do the whole set-up from a clean clone. Each makes the Python environment in .venv/ first if it is missing.

```
make typical     # main job: stimuli, then every bench at the typical corner
make test        # unit tests of the sizing flow, the measurements and the benches
```

The other targets are listed below.

| Target | Does |
|---|---|
| `make layout` | Draws the five leaf blocks into build/gds/ |
| `make layout-png` | Redraws doc/core_layout.png from the GDS |
| `make tables` | npn13G2 tables into runs/tables/ |
| `make anneal` | Draws and extracts the blocks, anneals, and rewrites top/rl_lines.spice, the sized netlist lines and the record |
| `make sim-BENCH CORNER=NAME` | One bench at one corner (sparam, noise, eye, enable, powerup) |
| `make signoff` | The whole sign-off of the amplifier |

The crossings run (passives against transistors) is `signoff sim runs/crossings/crossings.toml BENCH --corner NAME`; its figures are in doc/design_notes.rst, section 4. CI runs `bash .ci/run`, which installs the packages, runs the tests and `signoff run` on each configuration in signoff/, and prints signoff/pending.

## 5. Files

| Folder | Contents |
|---|---|
| cells/ | Leaf blocks rl_cell, rl_bias, rl_gterm, rl_dterm, rl_dcblock |
| top/ | Coil model, top level and the generated line values |
| benches/ | Testbenches sparam, noise, eye, enable and powerup, and one short bench for each drawn block |
| ladder/ | Device tables, cell extraction, cascade, annealer, PRBS7 and eye measurement |
| layout/ | The gdstk layout script and the PNG generator |
| signoff/ | Sign-off configurations (the amplifier and one per drawn block), the locked limits and the pending list |
| runs/ | Device tables, the annealing record and the crossings configuration |
| tests/ | Unit tests, their inputs (cases/) and the planted faults (faults/) |
| doc/ | Design notes, the design review and a picture of the drawn core |

The package `ladder` is split along the data flow of the sizing run, from the netlists and kit values to the written netlists and record. It has one command line, `python3 -m ladder COMMAND`, whose commands are anneal, cells, tables, prbs and eye-post. Its modules are listed below.

| Module | Holds |
|---|---|
| netlist | The reader of schematic and extracted netlists of kit devices, as subcircuits of devices. |
| kit | The corner headers of the SG13G2 models from the limits file, and a plain ngspice runner. |
| passives | The MIM, rppd and wire-load values of the kit, fitted from one ngspice run at a corner. |
| characterise | The Y parameters of each rl_cell variant at its operating point and of the rl_bias devices on the drain line. |
| twoport | Two-port and nodal matrix algebra over frequency, with no knowledge of the amplifier. |
| topology | The rl_amp instances that the cascade mirrors, the coil model and the m-derived line ends. |
| cascade | The two-line transfer-matrix cascade that gives the S parameters and band figures of a design. |
| annealer | A simulated annealer over named variables, with a geometric schedule and a fixed seed. |
| cost | The annealer variables, the starting design and the weighted cost of one S-parameter set. |
| record | The drawn sizes, the writer and reader of the sized netlist values, and the winner record. |
| sizing | The sizing run, from the extracted blocks to the written netlists and record. |
| cli | The command line, with one command for each tool of the package. |
| eye | The eye height and width of a PRBS7 waveform, measured against the sent pattern. |
| eye_post | The eye figures of an eye testbench run, printed for the sign-off post step. |
| prbs | The PRBS7 pattern and the piecewise-linear source of the eye testbench. |
| tables | The npn13G2 tables of gm, ft, input capacitance and delay against collector current. |

Open items are listed in signoff/pending, which CI prints.
