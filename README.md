# haztank: 2.4 GHz LC VCO on SKY130

haztank is a 2.4 GHz LC voltage-controlled oscillator, hard IP for the
synthesiser of a Bluetooth Low Energy transceiver on SKY130 (sky130A). From
1.8 V it covers 2.35 to 2.55 GHz with a 4-bit band code and a control
voltage, and it holds a differential tank swing of 0.8 V peak over 1.62 to
1.98 V and -40 to 125 C without trimming. The circuit is a complementary
cross-coupled core fed from a PMOS tail mirrored from IREF. An amplitude loop
(a MIM-coupled peak detector, an identical replica, a five-transistor OTA
and a V_BE plus delta-V_BE set point) steers part of the tail. While EN is
low the set point, the bias mirrors and the varactor bias stay on, a 10 uA
trickle holds the core at its resting levels, and the loop's output is
preset; for about 15 ns after enable the preset holds, then the loop trims
the tail. A CML buffer drives the divider's input. The coil is a planar
spiral outside the drawn core, modelled as a pi network. The core and the
tuning network are drawn and extracted.

```
  VDD ──┬──────────────┬──────────────────────────┐
        │ vco_tail     │                           │
 IREF ──┤ mirror, fixed├── TAIL                    │
   EN ──┤ + steered    │    │                      │
        └──────▲───────┘ ┌──┴───────┐  coil (pi network, outside the core)
               │ VSTEER  │ vco_core │ TANKP ─┬──[ L, skin ladder ]──┬─ TANKN
        ┌──────┴───────┐ │ pfet lvt ├────────┤                      ├──────
        │ vco_alc      │ │ nfet lvt │        │ vco_tune             │
        │ peak det,    │◄┤          │        │ 4-bit MIM bank ◄── B[3:0]
        │ replica, OTA │ └──────────┘        │ MIM-coupled pfet varactor ◄── VCTRL
        └──────────────┘                     │ vco_buf ──► OUTP/OUTN ──► divider
```

## Results

The sign-off runs on the extracted core and tuning network: `signoff/vco.toml`
lists both with their layouts, and every whole-circuit bench simulates the
netlists that Magic extracts from them (capacitance only), with the tail,
loop and buffer as schematics. The extracted column is one whole `make
signoff` of this revision. The schematic column comes from `signoff sim
signoff/vco.toml BENCH --schematic --samples 0` of each whole-circuit bench,
outside CI, with 8 ps steps throughout and before `top` took the control
logic, so its `top` rows were not rerun; the model and the logic have no
schematic column. The schematic no longer carries the tank's
estimated wire loads, which the layout replaced, and the extracted tank is
about 0.3 pF heavier (tank buses, switch strips and the core's wiring), so
the schematic's band sits about 7% high. The padding was sized for the
extracted tank, so the schematic misses f_low and function_typical while the
extracted circuit meets them. The worst case is over tt, ss_cold (ss,
1.62 V, -40 C, passives high) and ff_hot (ff, 1.98 V, 125 C, passives low)
and coil Q 6 and 8.

| Row | Limit | Schematic, worst | Extracted, worst | Status |
|---|---|---|---|---|
| f_low | at most 2.35 GHz | 2.422 GHz, ff_hot, Q 8 (missed) | 2.303 GHz, ff_hot, Q 8 | met, extracted |
| f_high | at least 2.55 GHz | 2.975 GHz, ss_cold, Q 6 | 2.700 GHz, ss_cold, Q 6 | met, extracted |
| amplitude | 0.64 to 0.96 V | 0.757 to 0.791 V | 0.760 to 0.795 V | met, extracted |
| amplitude_mismatch (6 samples at tt) | 0.64 to 0.96 V | not run | 0.762 to 0.794 V | met, extracted |
| startup_time | at most 200 ns | 84.6 ns, ss_cold, Q 6 | 87.5 ns, ss_cold, Q 6 | met, extracted |
| startup_overshoot | at most 15% | 4.6%, ss_cold, Q 8 | 0.39%, ss_cold, Q 6 | met, extracted |
| power | at most 20 mW | 8.17 mW, tt, Q 6 | 8.62 mW, tt, Q 6 | met, extracted |
| function_typical | 2.35 to 2.55 GHz | not rerun | 2.387 to 2.401 GHz | met, extracted |
| function | at least 0.3 V | not rerun | 0.509 V, ss_cold, Q 8 | met, extracted |
| alc_stability | at most 15% | 0% | 0% | met, extracted |
| pushing (stretch) | at most 40 MHz/V | 31.6 MHz/V | 26.1 MHz/V | met, extracted |
| code_overlap | at least 20% | | 116%, ss_cold, Q 6 (model) | met, model |
| phase_noise (tt) | at most -108 dBc/Hz | | -113.9 dBc/Hz, Q 6 (model, estimate) | met, model |
| phase_noise_stretch (tt) | at most -115 dBc/Hz | | -113.9 dBc/Hz, Q 6 (model, estimate) | missed, stretch |
| model_agreement | at most 1% | | 0.69%, ff_hot, Q 8 | met, model against extracted |
| logic_bench, logic_reset | 0 and 0 | | 0 and 0 (Icarus) | met |
| flow_drc | 0 | | 0 | met, OpenROAD |
| flow_setup, flow_hold | at least 0 ns | | 13.34 ns (ss, 1.60 V, -40 C), 0.104 ns (ff, 1.95 V, -40 C) | met, OpenSTA |

The loss step of `alc_stability` (about 1.5 kOhm switched across the tank)
moved the swing by about 7% in one run at tt, Q 6, outside CI (an earlier
set point, extracted core and tuning network), and in the `make signoff` the
loop returns it without a second excursion at any corner, so the ring
figure is 0%.

The project's own rows, from the same runs. Rows whose benches hold no
drawn block (detector, reference, bias) have one figure.

| Row | Limit | Schematic, worst | Extracted, worst | Status |
|---|---|---|---|---|
| frequency_settling (250 ns against 1 us) | at most 0.1% | not rerun | 0.030%, ff_hot, Q 6 | met |
| stress_swing | at most 1.95 V | 1.916 V, ff_hot, Q 8 | 1.904 V, ff_hot, Q 8 | met |
| stress_static | at most 1.0 of the supply | 0.975, ss_cold, Q 6 | 0.975, ss_cold, Q 6 | met |
| standby_current (tt) | at most 100 uA | 88.9 uA | 88.9 uA | met |
| logic_reset_code, logic_load_code (top) | 8, then 7 | not rerun | 8, then 7 at every corner | met |
| logic_load_step (top, read 400 ns after the load) | 0.5 to 2.5% | not rerun | 1.32 to 1.44% | met |
| tuning_monotonic | at least 0 fF | | 1.49 fF, tt | met |
| tuning_range_low, tuning_range_high | at least 1.2 code steps | | 2.13 and 2.13, ss_cold | met |
| varactor_range | at least 1.6 LSB | | 2.28 LSB, ss_cold | met |
| tune_q | at least 30 | | 78.6, ss_cold | met |
| detector_balance | 0.72 to 0.88 V | 0.801 to 0.818 V | | met |
| detector_balance_mismatch (20 samples a corner) | mean +/- 3 sigma in 0.68 to 0.92 V | 0.769 to 0.842 V, ff_hot | | met |
| detector_deficit | within 30 mV | -28.3 mV, ss_cold | | met |
| detector_sinks | at least 0.1 V | 0.293 V, ss_cold | | met |
| reference_phase_margin | at least 45 deg | 74.9 deg, ss_cold | | met |
| reference_settling (1 us supply ramp) | at most 4 us | 2.55 us, ss_cold | | met |
| reference_set_point | 0.25 to 0.35 V | 0.274 to 0.295 V | | met |
| alc_standby_current | at most 40 uA | 28.6 uA, ff_hot | | met |
| tail_headroom | at least 0.05 V | 0.177 V, ss_cold | | met |
| enable_current | 1.5 to 3.5 mA | 1.64 to 1.94 mA | | met |
| ibn_spread, tail_spread (1.62 to 1.98 V) | at most 3% | 0.97% and 1.47%, ss_cold | | met |
| coil_q | within 2% of qcoil | 0.00003% | | met, coil model |

With EN low the supply current is 128 uA at ff_hot (schematic `standby`
run outside CI, after the tail's enable switch went to L 0.5); the row holds
at tt, where the plan sets its budget. An on bank switch's gate sits at
VGATE, 4.3% under the supply, so that its channel's ripple keeps
`stress_static` under the supply. `make montecarlo` runs 100 detector
samples at each locked corner and 20 start-ups at tt, Q 6, and records them
in `doc/montecarlo.rst`.

A second configuration, `signoff/crossings.toml`, runs the detector,
reference, tuning-network, bias, core and start-up benches on the schematic
at six corners outside the locked set, where resistor spread, temperature
and process cross: tt, 1.8 V, 125 C, passives high; tt, 1.8 V, -40 C,
passives low; ss, 1.62 V, -40 C, passives low; ff, 1.62 V, 125 C, passives
high; ff, 1.98 V, -40 C, passives low; fs, 1.8 V, -40 C, passives low. In
the same `make signoff` every row there is met except one:

| Row | Limit | Worst at the crossings |
|---|---|---|
| amplitude | 0.64 to 0.96 V | 0.723 to 0.808 V |
| startup_time | at most 200 ns | 111.0 ns, ff_res_high_hot, Q 6 |
| startup_overshoot | at most 15% | 12.9%, ff_res_low_cold, Q 8 |
| detector_balance | 0.72 to 0.88 V | 0.805 to 0.809 V |
| tuning_monotonic | at least 0 fF | 0.74 fF, ff_res_high_hot |
| tuning_range_low, tuning_range_high | at least 1.2 code steps | 1.74, ff_res_low_cold |
| tune_q | at least 30 | 51.2, ff_res_high_hot |
| varactor_range | at least 1.6 LSB | 1.71, ff_res_low_cold |
| core_gm | at least 16.1 mS | 6.62 mS, ff_res_high_hot (missed, pending) |

The core's negative conductance at 2.3 mA of tail is 6.3 to 9.7 mS, a
start-up loop gain of 1.0 to 1.5 against the 155 ohm tank where the plan
asked for 2.5. Start-up is still met everywhere, because the loop raises
the steered tail about 15 ns after enable. Wider cores, tried up to 0.92 pF,
stay short of the row (`doc/design_failures.rst`). Every open item, with its reason
and best figure, is listed in `signoff/pending`, which `make test` prints.

![Envelope of the tank swing from enable](doc/plots/startup.png)

The start-up plot comes from the `startup` runs of the `make signoff` above
(extracted core and tuning network) and is made by `doc/plots/plot_startup.py`
(not run in CI; it needs matplotlib). At ss_cold, code 15 and Q 6 the core
starts on its fixed tail, and the loop raises the steered part once its
hold ends.

## Layout

The core and the tuning network are drawn by `layout/vco_core.py` and
`layout/vco_tune.py` (klayout.db), with the kit's devices generated by Magic
(`layout/*_devices.tcl`). `make layout` writes the GDS under `build/gds/`. The figures below are from
the `make signoff` above (`signoff/vco_core.toml` and `signoff/vco_tune.toml`).

| Cell | Size | Wiring capacitance | DRC (Magic, KLayout) | LVS (netgen) |
|---|---|---|---|---|
| vco_core | 58.56 x 53.23 um | 294 fF | clean | match |
| vco_tune | 69.30 x 359.11 um | 1958 fF | clean | match |

The core's pairs are interdigitated about the tank's axis with dummies, the
nfet pair in a p-tap ring and the pfet pair in its own n-well on TAIL, and
TANKP and TANKN run mirrored on met4 and met5 to the coil's ports on one
edge. In the tuning network each bank unit (MIM, switch, MIM, bias
resistors and gate decap) is one cell placed 15 times in a column mirrored
about the tank's axis, with the MSB units on every other slot, and each
varactor device has its own well tap. `tests/faults/core_missing_via.patch`
leaves out a via row of the core's gate straps, and `signoff/vco_core.toml`
shows LVS catching it.

![Core layout](doc/plots/vco_core_layout.png) ![Tuning network layout](doc/plots/vco_tune_layout.png)

## Model and control logic

The model (`model/tank.py`, run by `model/bench.py` as the `model` bench)
finds the oscillation frequency where the coil's admittance, from
`model/coil.py`, cancels the circuit's capacitance. The tuning network's
capacitance and loss come from AC runs of its extracted netlist over all 16
codes and the control, averaged over the varactor gate's swing; the core,
loop and buffer come from a short run that drives them with the swing at
the operating tail current. The amplitude is the loop's set point (the
detector's known-answer deck) unless the tail runs out. Phase noise is an
estimate from `.noise` of each block at its bias point, and
`doc/datasheet.rst` lists its terms. The bench holds the model against four
whole-circuit transients of its own at codes 0 and 15.

`vco_ctrl` (`rtl/vco_ctrl.sv`) is one 4-bit register, loaded on `load` at
the rising edge of `clk`, reset to code 8 by `reset_n`. Two Icarus benches
check it against a reference model and with the clock stopped
(`benches/rtl.py`), and `flow/` runs the kit's stock OpenROAD flow to a
routed block and times it with OpenSTA one corner at a time
(`benches/flow.py`). `flow/ctrl_spice.py` writes the synthesised cells as a
transistor netlist, which the `top` bench uses to load code 7 over code 8
during its run. Two planted faults come with them:
`tests/faults/ctrl_reset_code.patch` (reset to code 0, caught by
logic_bench) and `tests/faults/varactor_row_left_out.patch` (a varactor row
left out of the drawn tuning network, caught by the model's code overlap at
tt, Q 6, through `tests/faults/model_overlap.sh`).

The model holds the transistors' frequency at codes 0 and 15 within 0.69%,
but its tuning range over the control is about 20% wider than the
transistors' sweep (`doc/sweep.rst`): at codes 7 and 8 it reads an overlap
of 117 to 171% of a code step where the sweep gives 83 to 133%, both well
above the 20% the specification asks for.

## Commands

| Command | What it does |
|---|---|
| `make` | the whole circuit (`top` bench) at tt, Q 6 and 8, printing frequency and divider swing |
| `make test` | the unit tests of the measurements, then the whole `signoff run` of each configuration with its timing |
| `make BENCH` | one bench at tt, for example `make startup` |
| `make coil-netlist` | types `spice/coil.spice` out from `model/coil_netlist.py` |
| `make layout` | draws the core and the tuning network into `build/gds/` |
| `make ctrl-netlist` | synthesises `vco_ctrl` with the stock flow and writes its cells as a transistor netlist, `build/ctrl/vco_ctrl.spice` |
| `make rtl`, `make flow`, `make model` | the logic's Icarus benches, its routed block, and the model, each at tt |
| `make sweep` | VCTRL in 0.1 V steps at codes 0, 7, 8 and 15 on the extracted transistors at three corners and at ff, 1.62 V, 125 C, written to `doc/sweep.rst` |
| `make montecarlo` | 100 detector samples at each locked corner and 20 start-ups at tt, Q 6, written to `doc/montecarlo.rst` |

`make test` is the test command, and `.ci/run` calls it. The project needs
the `signoff` command, which runs the benches at each corner and holds each
figure to its row. Only SIGNOFF PASS, its last line, is signed off. While
anything stands in `signoff/pending` the last line is SIGNOFF OPEN.

The other tools are ngspice (45), Magic, netgen, Icarus Verilog, Yosys,
OpenROAD with the stock flow under `$FLOW_HOME` (default `/opt/orfs/flow`),
OpenSTA, make, patch, and python3 with numpy, scipy, pytest and the klayout
module. The kit is sky130A under `$PDK_ROOT` (default `/opt/pdk`).

## Pins of vco_top

| Pin | Use |
|---|---|
| VDD, VSS | 1.8 V supply (1.62 to 1.98 V) and ground |
| EN | asynchronous enable, 1.8 V level, high to run; it goes straight to the analog blocks |
| IREF | 20 uA reference, drawn out of the pin by a cascoded sink |
| VCTRL | control voltage, 0.2 to 1.6 V; frequency rises with it |
| B0 to B3 | band code, static 1.8 V levels, B3 the MSB; code 0 is the highest band |
| TANKP, TANKN | the coil's two ends |
| OUTP, OUTN | CML outputs to the divider's input |

## Coil

The coil is a square spiral on met5 (200 um outer side, 10.5 um wide, 2 um
spacing, 2.5 turns). Its inductance, 2.01 nH, comes from Jenei's
closed-form expression (Jenei, Nauwelaers and Decoutere, IEEE JSSC 2002, as
given in the inductor thesis, section 1.5.3), in `model/coil.py`. The series
branch carries one skin and proximity section, so that its resistance
doubles near 2.5 GHz and Q falls above the band. With the loss of the spiral's
geometry alone, `model/coil_netlist.py` gives Q 3.1 at 2.44 GHz (the met5 DC
resistance by itself would limit it to 6.7), so the series loss is scaled by a factor set from `qcoil`, which gives
Q 6 or 8 at 2.44 GHz, differential with both ends driven. The oxide and
substrate branches are not scaled.

## Run lengths

The oscillation period is about 0.41 ns. Whole-circuit transients use a
largest step of 8 ps, about 50 points a cycle; against 4 ps this reads the
frequency about 0.1% low (one run of `freq`'s code 0 case at tt, extracted),
the same for every case, which the frequency rows' margins take. To keep CI
near its CPU budget, `startup` uses 12 ps, which samples each cycle's peak
within 0.4%, and `top` uses 16 ps, which reads its frequency at tt, Q 6
0.36% below an 8 ps run of the same bench outside CI (2.387 against
2.396 GHz), with the settling and the code step nearly unchanged, since every
reading of a run shares the offset.

| Bench | Length |
|---|---|
| startup | 250 ns from enable, two cases, final value over the last 20% |
| top | 1.425 us from enable; 50 cycles read from 251 ns and from 975 ns, code 7 loaded at 1 us and 40 cycles read from 1.4 us |
| model | the tuning network's AC over 16 codes and 49 controls, the fixed part driven for 64 ns at three currents, then codes 0 and 15 at both control ends from enable for 262 ns, 20 cycles read from 251 ns |
| power | 200 ns |
| freq | 282 ns a case, 50 cycles read from 251 ns, four cases (codes 15 and 0, both control ends) |
| push | 156 ns a case, 50 cycles after 130 ns |
| alc_step | 650 ns, the loss switched in at 250 ns and out at 450 ns |
| tune_swing | 15 cycles of a 0.96 V sine on 19 copies of the tuning network, the last 12 read |
| detector | an operating point and two driven swings of 210 cycles |

In the `make signoff` of this revision on 8 cores, the four configurations
took 1525 s of wall time and 177 CPU-minutes in all. `signoff/vco.toml` took
1389 s and 164 CPU-minutes, with its longest single run 396 s (`top`,
ff_hot, Q 8); `signoff/crossings.toml` took 121 s; the core's and the tuning
network's own configurations took 7 s each. `make test` prints these
figures for each configuration. `signoff/blocks.toml` holds the undrawn
blocks and the benches that the whole circuit and the crossings share.

## Documents

- `doc/datasheet.rst`: the IP as its integrator sees it, with the figures of the last `make signoff`.
- `doc/design_review.rst`: the design review's findings and the run that covers each.
- `doc/design_failures.rst`: each design failure met so far, with its cause and fix.
- `doc/montecarlo.rst`: the figures of the last `make montecarlo`.
- `doc/sweep.rst`: the transistors' tuning sweep of the last `make sweep`.
- `signoff/pending`: every row, cell and fault not met or not built yet.
