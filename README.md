# Haitone

Haitone is an on-off-keyed impulse-radio UWB pulse generator for SKY130, designed at transistor level. A rising edge on `trig` runs down a line of current-starved delay units. Four of them fire a narrow pulse in turn, about 40% of a stage delay wide, onto one nfet_01v8 switch, and each pulse kicks a parallel LC tank (an external 1 nH coil across a 1.58 pF MIM capacitor (extracted)) that a 50 ohm antenna loads through a 10 pF DC block. The unit delay is trimmed to the tank period, so the ringing of successive kicks adds in phase. In test mode the line closes into a ring, and a TSPC divide-by-16 prescaler brings the ring out for counting over a window of tester clock.

```
 trig ─┐      in0  ┌──────┐   ┌──────┐ o1 ┌──────┐ o2 ┌──────┐ o3 ┌──────┐ o4 ┌──────┐
 test ─┼─►ring_mux─►│unit 0├──►│unit 1├───►│unit 2├───►│unit 3├───►│unit 4├───►│unit 5│
pw_ext ┘  ▲  ▲  │ │  └──┬───┘   └──┬───┘    └──┬───┘    └──┬───┘    └──┬───┘    └──┬───┘
          │  │  │ │   dummy      p1_n        p2_n        p3_n        p4_n       dummy
         o2  o4 │ │   load         └───────────┴─────┬─────┴───────────┘        load
                │ └─ kick_en ──────────────► switch_driver (merge, predriver, switch)
                │                                    │ out ──┬── tank_cap 1.58 pF ──┐
                └─► prescaler ÷16                    │       ├── coil 1 nH, Q 10 ───┴── vdd_tx
                      │ ring_div                   vss_tx    └── wire ── 10 pF ── 50 ohm
                      ▼
                  test logic: counts ring_div over a tck window
 iref 10 uA, trim[3:0] ─► starve_bias ─► vbn, vbp ─► all six units
```

## Results

Every figure below is from `signoff run signoff/haitone.toml` as `.ci/run` runs it in a fresh clone of commit 25d2a57, which carries this table's circuits and benches (67.1 minutes of wall time and 23216 s of CPU for the whole `.ci/run` on 8 cores). The delay line, the switch driver and the tank capacitor are simulated extracted from their drawn layouts; starve_bias, ring_mux, the prescaler and the core decoupler are simulated from their schematics. signoff labels such a mixed netlist "schematic". The corners pair 1.62 V, -40 C and the high resistor and MIM corners with the ss process (ss_cold), and 1.98 V, 85 C and the low passive corners with ff (ff_hot); ss_cold_nom is the kit's own slow section, ss transistors with nominal resistors and MIM, at 1.62 V and -40 C. Trim is found at 1.8 V and 27 C of each process and held at the corner. Kick widths and gaps are shares of t_d at the found code, from the burst bench's own N=4 burst. The row of the ff_hot die at 1.62 V is the exception: it comes from `signoff sim signoff/haitone.toml burst --corner ff_hot --at vdd=1.62` on the same circuits, drawn core. The margin is the smallest distance to the limit over the corners, in the row's unit; a negative margin is a miss.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_nom | Margin |
|---|---|---|---|---|---|---|
| Burst centre frequency, N=4 (GHz) | 3.6 to 4.4 | 4.25 | 4.16 | 4.28 | 4.30 | 0.10 |
| Burst centre frequency, N=4, ff_hot die at 1.62 V (GHz) | 3.6 to 4.4 |  |  | 4.38 |  | 0.02 |
| Swing into 50 ohm, N=4 (mVpp) | at least 200 | 428 | 315 | 426 | 296 | 96 |
| Swing into 50 ohm, N=4, ss_cold_nom die at 27 C (mVpp) | at least 200 |  |  |  | 285 | 85 |
| -10 dB bandwidth, N=4 (GHz) | at least 1.2 | 1.43 | 1.41 | 1.45 | 1.44 | 0.21 |
| -10 dB bandwidth, N=2 (GHz) | at least 2 | 2.50 | 2.49 | 2.57 | 2.58 | 0.49 |
| Low-band rejection, N=4 (dB) | at least 12 | 16.2 | 15.7 | 15.9 | 15.8 | 3.7 |
| Ring prediction error (%) | at most 3 | 0.56 | 0.16 | 1.18 | 0.54 | 1.82 |
| Power at 20 MHz PRF, N=4 (uW) | at most 400 | 390 |  |  |  | 10 |
| Trim range, code 8 to 15 (%) | at least 25 | 30.1 | 27.0 | 33.5 | 28.4 | 2.0 |
| Trim range, code 8 to 0 (%) | at least 25 | 101.3 | 105.0 | 100.7 | 105.2 | 75.7 |
| Least carry step of the trim (%) | at least 2 | 6.37 | 7.05 | 6.06 | 7.18 | 4.06 |
| Stage mismatch, sigma of 30 samples (%) | at most 3 | 1.15 |  |  |  | 1.85 |
| Drift of t_d at code 11 over supply and temperature (%) | -4 to 4 | -1.15 to 2.21 | -2.52 to 3.68 | -3.53 to 3.79 | -2.15 to 1.65 | 0.21 |
| Tank resonance against the trim target (%) | -1 to 1 | -0.29 |  |  |  | 0.71 |
| Narrowest kick, share of t_d (%) | at least 30 | 38.68 | 42.66 | 30.74 | 40.06 | 0.74 |
| Widest kick, share of t_d (%) | at most 45 | 40.07 | 44.85 | 31.32 | 42.53 | 0.15 |
| Shortest gap below 0.3 V, share of t_d (%) | at least 33.3 | 46.9 | 41.1 | 56.2 | 43.2 | 7.8 |
| Spread of the four kick widths (%) | at most 10 | 3.5 | 5.0 | 1.9 | 6.0 | 4.0 |
| Separate kicks at code 0 | exactly 4 | 4 | 4 | 4 | 4 | met |
| Separate kicks at code 15 | exactly 4 | 4 | 4 | 4 | 4 | met |
| Merge skew, codes 0 and 15 (ps) | at most 4 | 2.44 | 6.58 | 2.21 | 4.47 | -2.58 |
| Kicks without a trigger, test toggles | at most 0 | 0 | 0 | 0 | 0 | 0 |
| Partial bursts, trigger swept over kick_en | at most 0 | 0 | 0 | 0 | 1 | -1 |
| Late triggers that fire nothing | at most 0 | 0 | 0 | 0 | 0 | 0 |
| Triggers at the port limits without a burst | at most 0 | 0 | 0 | 0 | 0 | 0 |
| kick_en after test falls (ns) | at least 3 | 6.83 | 9.11 | 5.96 | 8.15 | 2.96 |
| Bias headroom, codes 0 and 15 (mV) | at least 50 | 215 | 242 | 195 | 226 | 145 |
| Burst energy, N=4, bias excluded (pJ), stretch | at most 5 | 16.6 | 12.3 | 21.6 | 11.8 | -16.6 |
| Figure of merit (%), stretch | at least 1 | 1.93 | 1.43 | 1.45 | 1.29 | 0.29 |
| Trim code found | | 12 | 12 | 12 | 15 | |

Two rows are missed and stand in `signoff/pending`. The merge skew misses at ss_cold and ss_cold_nom, where the window leaves the merge too little time to recover at code 15; three recorded attempts (`doc/attempts`) show it out of reach with the present switch driver, and the row names them, so it is printed as unmet and out of reach. The modes deck finds one partial burst at ss_cold_nom: a trigger that rises 246 ps before kick_en lands in the latch's commit window (see Ports), and arming the latch on the falling edge of trig is not built. The widest kick holds within 0.15 points of its limit at ss_cold, the drift of t_d within 0.21 points at ff_hot, 1.98 V and -40 C, and the burst centre within 0.02 GHz on the ff_hot die at 1.62 V and 85 C, where the held code runs fastest and the tank on low MIM sits near 4.45 GHz. The real-number model, the test logic and its flow are not built yet, so their rows are open too, and `signoff run` ends SIGNOFF OPEN. The kick path misses its budget at several corners that cross the locked pairs, and the drift misses at ss with low passives (see the design notes).

## Kick path

Each delay unit has two starved inverters, which set the stage delay t_d, and a pulse gate. A NAND of in and en gives a sharp copy of the rising edge, and the inverter after it (open) opens the p_n NAND at once. A starved pair closes p_n again: open lets a vbn-starved device pull wfall down, wfall lets a vbp-starved lvt device charge wpair, and wpair charges the gate of the close inverter through a 1 um res_high_po_0p69 resistor. The pair follows the trimmed starving currents, so the resistor corner acts only on the short resistor, and its switches and the close inverter add a static part that widens the window where gates are slow. p_n is low for about 117 ps at typical, 151 ps at ss_cold and 92 ps at ff_hot at the found code (scratch kick bench, drawn core). switch_driver merges odd and even kicks in two static NAND paths that join at the NAND driving the 18 um switch, and an inverter pair buffers kick_en into both paths. At ss, 1.62 V and -40 C the switch driver gives a full-swing gate pulse only once it is about 95 ps wide, 39% of t_d, so the kicks there sit between that and the 45% limit.

## Drawn cells

The delay line, the switch driver and the tank capacitor are drawn by Magic Tcl scripts in `layout/` (`make layout` writes `build/layout/`) and simulated extracted, with capacitance only, in every bench. Each has a configuration of its own in `signoff/` with one row on the cell alone.

| Cell | Area (um2) | Wiring (fF) | DRC, LVS | Row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| delay_line | 10208 | 1594 | clean, match | largest unit step, at most 1% | 0.50 | 0.52 | 0.64 |
| switch_driver | 750 | 133 | clean, match | narrowest gate pulse, at least 72 ps | 99.6 | 115.1 | 74.5 |
| tank_cap | 1047 | 98 | clean, match | capacitance, 1.33 to 1.84 pF | 1.577 | 1.773 | 1.394 |

Each figure is from the same clean clone of 25d2a57, on the extracted cell, and each configuration ends SIGNOFF PASS: the delay line's from its `.ci/run`, the switch driver's and the tank capacitor's from `signoff run` of their configurations in that clone, since that `.ci/run` stopped at the failed Haitone configuration. The widest gate pulse of the switch driver's bench is a stretch row (at most 108 ps) and reads 119.3 ps at ss_cold.

The six delay units share one subcell in one orientation, with units 0 and 5 as dummies, and p1_n to p4_n leave the line with equal length. A drawing slip that loads one unit's output (a metal4 strap on o2) fails the line_step row and is kept as a planted fault.

## Set-up

```
python3 -m pip install -r requirements.txt   # numpy and pytest
make                                          # netlists and drawn cells
```

The project needs, on the PATH: ngspice 45, xschem, Magic, GNU make, Python 3, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `make test` runs the tests of the measurements and the trim search. `make signoff` runs `signoff run` on each configuration in `signoff/`, and `make burst skew trim tank merge CORNER=ss_cold` runs single benches. The last line of a `signoff run` is its verdict: only SIGNOFF PASS is signed off. `.ci/run` builds the netlists and the drawn cells, runs the tests, prints `signoff/pending` and runs the sign-off. `make -j4 crossed`, outside the sign-off, runs the burst, trim, merge and tank benches at eight corners that cross the locked pairs (benches/crossed.toml) and writes build/crossed/summary.txt.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: delay_unit, starve_bias, switch_driver, tx_decap, tank_cap, ring_mux, tspc_div2 |
| `netlist/` | Levels above the leaf cells: delay_line, prescaler and the top, haitone |
| `layout/` | Magic Tcl scripts of the drawn cells: delay_line, switch_driver, tank_cap |
| `benches/` | Testbenches: the bench rig, burst, merge and tank post steps (Python), skew, trim, tank, drift, headroom, merge and modes decks, the drawn cells' line_step, gate_pulse and tank_cap decks, and the crossed corners |
| `python/haitone/` | Waveform and spectrum measurements, the trim search, ngspice runs |
| `tests/` | Tests of the measurements and the trim search, and the planted faults |
| `signoff/` | Sign-off configurations of the core and of each drawn cell, the locked limits and the list of open items |
| `doc/` | Design review and design notes |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V core: line, bias, ring_mux, prescaler |
| vdd_tx, vss_tx | supply | Merge, predriver, switch, decoupling, tank capacitor bottom plate, coil return. vdd_tx must be within 50 mV of vdd, since the kick pulses cross into it with no level shift. |
| trig | input | Rising edge starts a burst. High for at least 2 ns, low for at least 10 ns. Ignored in test mode. |
| pw_ext | input | Pulse mode: 1 fires units 1 to 4 (N=4), 0 fires units 1 and 2 (N=2). Test mode: ring of 4 or of 2 units. Static while trig is high and for 3 ns after it falls, since a rise of pw_ext while the line is high fires units 3 and 4. |
| test | input | 1 closes the ring and blocks every kick |
| trim[3:0] | input | Starving current code, static while a burst or a count runs |
| iref | input | 10 uA reference current into the chip, from a source whose current does not follow the supply. A current that follows the supply moves f_SW with it. Every figure is taken with an ideal source. |
| out | inout | Switch drain and tank node, off chip through the pad |
| ring_div | output | in0 divided by 16 in test mode |

After power-up the bias lines take microseconds to settle. A supply ramp of tens of nanoseconds fires kicks with no trigger before then, and so does a trig held high through power-up. Ramp the supplies over microseconds, keep trig low through power-up, and let the bias settle before the first trigger.

After test falls, kicks stay blocked until kick_en rises, 6.83 ns later at typical and 9.11 ns later at ss_cold (modes deck, drawn core). kick_en rises only while trig is low, so a trigger that is high when the hold-off ends is ignored whole. A trigger that rises while kick_en is rising can still fire a whole burst up to 1.3 ns late at ss_cold, and a trigger that rises in a window about 16 ps wide, about 0.2 ns before kick_en crosses VDD/2 at ss_cold, can leave two or three kicks. To be sure of a whole burst on time, keep trig low for 11 ns after test falls.

## Trim

The trim procedure runs at 1.8 V and 27 C. It takes the ring periods of the ring of 4 and the ring of 2, forms the counts that a tester reads over a window of 2^10 periods of a 100 ns clock, predicts f_SW = 4 / (T4 - T2), and picks the code whose f_SW lies nearest the tank's resonance with the bench load on a log scale, 4.18 GHz at typical. It draws a line through codes 11 and 15, near where it settles on the drawn core (code 12 at tt, ss_cold and ff_hot, 15 at ss_cold_nom), and then walks to the nearer code. The residual is then at most half a step, about 3%, either way. A target outside the trim range stops the procedure with an error.

The bench load includes the package wire (0.5 ohm, 1 nH) between the out pad and the DC block. It turns the antenna branch inductive at the tank frequency and lifts the resonance from 3.74 GHz to 4.18 GHz at typical (tank bench with and without the wire, schematic, tt).
