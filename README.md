# Haitone

Haitone is an on-off-keyed impulse-radio UWB pulse generator for SKY130, designed at transistor level. A rising edge on `trig` runs down a line of current-starved delay units. Four of them fire a narrow pulse in turn, about 40% of a stage delay wide, onto one nfet_01v8 switch, and each pulse kicks a parallel LC tank (an external 1 nH coil across a 1.58 pF MIM capacitor) that a 50 ohm antenna loads through a 10 pF DC block. The unit delay is trimmed to the tank period, so the ringing of successive kicks adds in phase. In test mode the line closes into a ring, and a TSPC divide-by-16 prescaler brings the ring out for counting over a window of tester clock.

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

Every figure below is from the schematic (no layout is drawn yet), from `signoff run signoff/haitone.toml` as `.ci/run` runs it in a fresh clone, on the circuits and benches committed with this table (9.5 minutes of wall time on 8 cores): the burst, skew, trim, tank, merge, modes, drift and headroom benches at the three locked corners. The corners pair 1.62 V, -40 C and the high resistor and MIM corners with the ss process (ss_cold), and 1.98 V, 85 C and the low passive corners with ff (ff_hot). Trim is found at 1.8 V and 27 C of each process and held at the corner. Kick widths and gaps are shares of t_d at the found code, from the burst bench's own N=4 burst. The margin is the smallest distance to the limit over the corners, in the row's unit; a negative margin is a miss.

| Row | Limit | tt | ss_cold | ff_hot | Margin |
|---|---|---|---|---|---|
| Burst centre frequency, N=4 (GHz) | 3.6 to 4.4 | 4.30 | 4.03 | 4.12 | 0.10 |
| Swing into 50 ohm, N=4 (mVpp) | at least 200 | 510 | 341 | 500 | 141 |
| -10 dB bandwidth, N=4 (GHz) | at least 1.2 | 1.45 | 1.36 | 1.42 | 0.16 |
| -10 dB bandwidth, N=2 (GHz) | at least 2.0 | 2.53 | 2.36 | 2.57 | 0.36 |
| Low-band rejection, N=4 (dB) | at least 12 | 16.5 | 17.0 | 15.9 | 3.9 |
| Ring prediction error (%) | at most 3 | 0.60 | 1.43 | 1.52 | 1.48 |
| Power at 20 MHz PRF, N=4 (uW) | at most 400 | 339 |  |  | 61 |
| Trim range, code 8 to 15 (%) | at least 25 | 30.1 | 26.8 | 36.2 | 1.8 |
| Trim range, code 8 to 0 (%) | at least 25 | 101.8 | 107.8 | 95.1 | 70.1 |
| Stage mismatch, sigma of 30 samples (%) | at most 3 | 1.96 | | | 1.04 |
| Drift of t_d at code 8 over supply and temperature (%) | -4 to 4 | -1.04 to -0.27 | -1.75 to 3.69 | -4.99 to 5.44 | -1.44 |
| Tank resonance against the trim target (%) | -1 to 1 | -0.12 | | | 0.88 |
| Narrowest kick, share of t_d (%) | at least 30 | 40.6 | 37.9 | 33.2 | 3.2 |
| Widest kick, share of t_d (%) | at most 45 | 42.0 | 39.4 | 33.7 | 3.0 |
| Shortest gap below 0.3 V, share of t_d (%) | at least 33.3 | 48.7 | 50.5 | 57.4 | 15.4 |
| Spread of the four kick widths (%) | at most 10 | 3.5 | 3.9 | 1.7 | 6.1 |
| Separate kicks at code 0 | exactly 4 | 4 | 4 | 4 | met |
| Separate kicks at code 15 | exactly 4 | 4 | 4 | 4 | met |
| Merge skew, codes 0 and 15 (ps) | at most 4 | 2.22 | 5.86 | 2.71 | -1.86 |
| Kicks without a trigger, test toggles | at most 0 | 0 | 0 | 0 | 0 |
| Partial bursts, trigger swept over kick_en | at most 0 | 0 | 0 | 0 | 0 |
| Late triggers that fire nothing | at most 0 | 0 | 0 | 0 | 0 |
| Triggers at the port limits without a burst | at most 0 | 0 | 0 | 0 | 0 |
| kick_en after test falls (ns) | at least 3 | 6.79 | 9.06 | 5.87 | 2.87 |
| Bias headroom, codes 0 and 15 (mV) | at least 50 | 195 | 230 | 174 | 124 |
| Burst energy, N=4, bias excluded (pJ), stretch | at most 5 | 14.1 | 10.0 | 19.3 | -14.3 |
| Figure of merit (%), stretch | at least 1 | 3.17 | 2.13 | 2.28 | 1.13 |
| Trim code found | | 8 | 7 | 8 | |

Two rows are missed and stand in `signoff/pending`: the drift of t_d at ff_hot, where the bias shares sized on the first-cut pulse gate no longer fit, and the merge skew at ss_cold. The real-number model, the test logic and its flow are not built yet, so their rows are open too, and `signoff run` ends SIGNOFF OPEN. The kick path misses its budget at several corners that cross the locked pairs (see the design notes), and no layout is drawn.

## Kick path

Each delay unit has two starved inverters, which set the stage delay t_d, and a pulse gate. A NAND of in and en gives a sharp copy of the rising edge. It opens p_n through two more inverters and, through a res_high_po_0p69 resistor into the gate of the close inverter, closes it again about 100 ps later. The window does not depend on the trim code or on the strength of NMOS against PMOS; the trim brings t_d to about 240 ps at every corner, so the kick is 33 to 43% of t_d there. switch_driver merges odd and even kicks in two static NAND paths that join at the NAND driving the 18 um switch, and an inverter pair buffers kick_en into both paths.

## Set-up

```
make burst      # netlists, then the burst bench at the typical corner
make test       # tests of the measurements and the trim search
```

The project needs, on the PATH: ngspice 45, xschem, GNU make, Python 3 with numpy and pytest (`python3 -m pip install -r requirements.txt`), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `make signoff` runs `signoff run` on each configuration in `signoff/`, and `make burst skew trim tank merge CORNER=ss_cold` runs single benches. The last line of a `signoff run` is its verdict: only SIGNOFF PASS is signed off. `.ci/run` builds the netlists, runs the tests, prints `signoff/pending` and runs the sign-off. `make -j8 crossed`, outside the sign-off, runs the burst, trim, merge and tank benches at eight corners that cross the locked pairs (benches/crossed.toml) and writes build/crossed/summary.txt.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: delay_unit, starve_bias, switch_driver, tx_decap, tank_cap, ring_mux, tspc_div2 |
| `netlist/` | Levels above the leaf cells: delay_line, prescaler and the top, haitone |
| `benches/` | Testbenches: the bench rig, burst and merge (Python), skew, trim, tank, drift, headroom, merge and modes decks, and the crossed corners |
| `python/haitone/` | Waveform and spectrum measurements, the trim search, ngspice runs |
| `tests/` | Tests of the measurements and the trim search |
| `signoff/` | Sign-off configuration, the locked limits and the list of open items |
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
| iref | input | 10 uA reference current into the chip |
| out | inout | Switch drain and tank node, off chip through the pad |
| ring_div | output | in0 divided by 16 in test mode |

After test falls, kicks stay blocked until kick_en rises, 6.79 ns later at typical and 9.06 ns later at ss_cold (modes deck, schematic). kick_en rises only while trig is low, so a trigger that is high when the hold-off ends is ignored whole. A trigger that rises while kick_en is rising can still fire a whole burst up to 1.3 ns late at ss_cold, and in a window of a few femtoseconds the latch can leave a single kick. To be sure of a burst on time, keep trig low for 11 ns after test falls.

## Trim

The trim procedure runs at 1.8 V and 27 C. It takes the ring periods of the ring of 4 and the ring of 2, forms the counts that a tester reads over a window of 2^10 periods of a 100 ns clock, predicts f_SW = 4 / (T4 - T2), and picks the code whose f_SW lies nearest the tank's resonance with the bench load on a log scale, 4.18 GHz at typical (tank bench, schematic, tt). The residual is then at most half a step, about 3%, either way. A target outside the trim range stops the procedure with an error.

The bench load includes the package wire (0.5 ohm, 1 nH) between the out pad and the DC block. It turns the antenna branch inductive at the tank frequency and lifts the resonance from 3.74 GHz to 4.18 GHz at typical (tank bench with and without the wire, schematic, tt).
