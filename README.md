# Haitone

Haitone is an on-off-keyed impulse-radio UWB pulse generator for SKY130, designed at transistor level. A rising edge on `trig` runs down a line of current-starved delay units. Four of them fire a narrow pulse in turn onto one nfet_01v8 switch, and each pulse kicks a parallel LC tank (an external 1 nH coil across a 1.58 pF MIM capacitor) that a 50 ohm antenna loads through a 10 pF DC block. The unit delay is trimmed to the tank period, so the ringing of successive kicks adds in phase. In test mode the line closes into a ring, and a TSPC divide-by-16 prescaler brings the ring out for counting over a window of tester clock.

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

Every figure below is from the schematic (no layout is drawn yet), from `signoff run signoff/haitone.toml` as `.ci/run` runs it in a fresh clone, on the circuits and benches committed with this table: the burst, skew and trim benches at the three locked corners. The corners pair 1.62 V, -40 C and the high resistor and MIM corners with the ss process (ss_cold), and 1.98 V, 85 C and the low passive corners with ff (ff_hot). Trim is found at 1.8 V and 27 C of each process and held at the corner.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Burst centre frequency, N=4 (GHz) | 3.6 to 4.4 | 4.22 | 4.21 | 4.00 | met |
| Swing into 50 ohm, N=4 (mVpp) | at least 200 | 398 | 250 | 417 | met |
| -10 dB bandwidth, N=4 (GHz) | at least 1.2 | 1.44 | 1.42 | 1.42 | met |
| -10 dB bandwidth, N=2 (GHz) | at least 2.0 | 2.51 | 1.91 | 2.60 | missed at ss_cold |
| Low-band rejection, N=4 (dB) | at least 12 | 13.98 | 9.73 | 12.80 | missed at ss_cold |
| Ring prediction error (%) | at most 3 | 0.03 | not measured | 0.16 | open at ss_cold |
| Power at 20 MHz PRF, N=4 (uW) | at most 400 | 290 | | | met |
| Stage mismatch, sigma of 30 samples (%) | at most 3 | 1.36 | | | met |
| Trim range, code 8 to 15 (%) | at least 25 | 29.8 | 26.1 | 33.5 | met |
| Trim range, code 8 to 0 (%) | at least 25 | 101.7 | 104.9 | 103.0 | met |
| Burst energy, N=4, bias excluded (pJ), stretch | at most 5 | 11.8 | 8.2 | 17.2 | missed |
| Figure of merit (%), stretch | at least 1 | 2.33 | 1.35 | 1.77 | met |
| Trim code found | | 7 | 7 | 9 | |

At ss_cold the switch driver runs the four kicks together, so the gate crosses VDD/2 fewer than four times and f_SW in pulse mode can't be measured there. The real-number model, the test logic and its flow are not built yet, so their rows are open. `signoff/pending` lists every open row and part with its reason, and `signoff run` ends SIGNOFF OPEN.

## Set-up

```
make burst      # netlists, then the burst bench at the typical corner
make test       # tests of the measurements and the trim search
```

The project needs, on the PATH: ngspice 45, xschem, GNU make, Python 3 with numpy and pytest (`python3 -m pip install -r requirements.txt`), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `make signoff` runs `signoff run` on each configuration in `signoff/`, and `make burst skew trim tank CORNER=ss_cold` runs single benches. The last line of a `signoff run` is its verdict: only SIGNOFF PASS is signed off. `.ci/run` builds the netlists, runs the tests, prints `signoff/pending` and runs the sign-off.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: delay_unit, starve_bias, switch_driver, tx_decap, tank_cap, ring_mux, tspc_div2 |
| `netlist/` | Levels above the leaf cells: delay_line, prescaler and the top, haitone |
| `benches/` | Testbenches: the bench rig, burst (Python), skew, trim and tank decks |
| `python/haitone/` | Waveform and spectrum measurements, the trim search, ngspice runs |
| `tests/` | Tests of the measurements and the trim search |
| `signoff/` | Sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review and design notes |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V core: line, bias, ring_mux, prescaler |
| vdd_tx, vss_tx | supply | Merge, predriver, switch, decoupling, tank capacitor bottom plate, coil return |
| trig | input | Rising edge starts a burst. High for at least 2 ns, low for at least 10 ns. Ignored in test mode. |
| pw_ext | input | Pulse mode: 1 fires units 1 to 4 (N=4), 0 fires units 1 and 2 (N=2). Test mode: ring of 4 or of 2 units. |
| test | input | 1 closes the ring and blocks every kick |
| trim[3:0] | input | Starving current code, static while a burst or a count runs |
| iref | input | 10 uA reference current into the chip |
| out | inout | Switch drain and tank node, off chip through the pad |
| ring_div | output | in0 divided by 16 in test mode |

After test falls, kicks stay blocked until kick_en rises, 6.2 ns later at typical and at most 7.6 ns later at ss_cold (a block simulation of ring_mux on the schematic; the modes deck that will hold this figure is not written yet). A trigger that arrives in that time is held until kick_en rises and then fires a whole burst, or is dropped if it ends first, so a burst is never cut short. To be sure of a burst, keep trig low for 8 ns after test falls.

## Trim

The trim procedure runs at 1.8 V and 27 C. It takes the ring periods of the ring of 4 and the ring of 2, forms the counts that a tester reads over a window of 2^10 periods of a 100 ns clock, predicts f_SW = 4 / (T4 - T2), and picks the lowest code whose f_SW reaches the tank's resonance with the bench load, 4.18 GHz at typical (tank bench, schematic, tt). A target outside the trim range stops the procedure with an error.

The bench load includes the package wire (0.5 ohm, 1 nH) between the out pad and the DC block. It turns the antenna branch inductive at the tank frequency and lifts the resonance from 3.74 GHz to 4.18 GHz at typical (tank bench with and without the wire, schematic, tt).
