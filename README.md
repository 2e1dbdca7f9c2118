# haztank: 2.4 GHz LC VCO on SKY130

haztank is a 2.4 GHz LC voltage-controlled oscillator, hard IP for the
synthesiser of a Bluetooth Low Energy transceiver on SKY130 (sky130A). From
1.8 V it covers 2.35 to 2.55 GHz with a 4-bit band code and a control
voltage, and it holds a differential tank swing of 0.8 V peak over 1.62 to
1.98 V and -40 to 125 C without trimming. The circuit is a complementary
cross-coupled core fed from a PMOS tail mirrored from IREF, tuned by a 4-bit
MIM bank and three staggered groups of MIM-coupled pfet varactors whose
gate levels come from a supply- and temperature-flat string. An amplitude loop
(a MIM-coupled peak detector, an identical replica, a five-transistor OTA
and a V_BE plus delta-V_BE set point) steers part of the tail. While EN is
low the set point, the bias mirrors and the varactor bias stay on, a 10 uA
trickle holds the core at its resting levels, and the loop's output is
preset; for about 15 ns after enable the preset holds, then the loop trims
the tail. About 0.8 us after enable 98 of the steered tail's 100 fingers
are held on a gate that a slow follower keeps on the loop's level (time
constant near 0.1 ms), so that at 1 MHz the loop's own noise reaches the
tail through two fingers. A CML buffer drives the divider's input. The coil is a planar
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
        │ replica, OTA,│ └──────────┘        │ 3 varactor groups ◄── VCTRL
        │ tap string   ├──── VTAP0..2 ──────►│ (the groups' gate levels)
        └──────────────┘                     │ vco_buf ──► OUTP/OUTN ──► divider
```

## Results

The sign-off runs on the extracted core and tuning network: `signoff/vco.toml`
lists both with their layouts, and every whole-circuit bench simulates the
netlists that Magic extracts from them (capacitance only) with their
parallel fingers merged by `layout/merge_fingers.py`, with the tail, loop and
buffer as schematics and the tuning network's tank buses as the model's
series estimate in `vco_top`. The merge takes the core's 68 transistors to 6
and the tuning network's 254 to 136, never with `m=` and with every
parasitic capacitor kept. The 96 varactor fingers stay as drawn, because
each kit transistor carries a fixed body network that a merged MOS capacitor
would not share among its fingers. At tt, Q 6 the merged netlist reads
`freq` within 0.006% and the start-up amplitude within 0.01% of Magic's
netlist, in about half the time (`doc/ci_budget.rst`). The core's and the
tuning network's own configurations keep Magic's netlist. Every figure below is from one whole
`make signoff` of 342b437, run by `.ci/run` on a clean clone on 8 cores
(the `.ci/run` of c7ef669, whose circuits, benches and model are the same,
gave the same figures in every configuration); the schematic runs of the first release's table were not
redone for this one. The worst case is over tt, ss_cold (ss, 1.62 V, -40 C, passives
high) and ff_hot (ff, 1.98 V, 125 C, passives low) and coil Q 6 and 8.

| Row | Limit | Worst | Source | Status |
|---|---|---|---|---|
| f_low | at most 2.35 GHz | 2.260 GHz, ff_hot, Q 8 | extracted | met |
| f_high | at least 2.55 GHz | 2.677 GHz, ss_cold, Q 6 | extracted | met |
| amplitude | 0.64 to 0.96 V | 0.751 to 0.817 V | extracted | met |
| amplitude_mismatch (6 samples at tt) | 0.64 to 0.96 V | 0.760 to 0.809 V | extracted | met |
| startup_time | at most 200 ns | 80.7 ns, ss_cold, Q 6 | extracted | met |
| startup_overshoot | at most 15% | 0.32%, ss_cold, Q 6 | extracted | met |
| power | at most 20 mW | 9.40 mW, tt, Q 6 | extracted | met |
| function_typical | 2.35 to 2.55 GHz | 2.376 to 2.389 GHz | extracted | met |
| function | at least 0.3 V | 0.499 V, ss_cold, Q 8 | extracted | met |
| alc_stability | at most 15% | 0% | extracted | met |
| pushing (stretch, at 2.44 GHz) | at most 40 MHz/V | 0.60 MHz/V, Q 6 (2439.7 MHz; at Q 8, 2441.3 MHz, both supplies read the same frequency within the reading's resolution) | extracted | met |
| code_overlap | at least 20% | 237%, ss_cold, Q 8 | model | met |
| phase_noise (tt) | at most -108 dBc/Hz | -113.9 dBc/Hz, Q 6 (-115.1 at Q 8) | model, estimate | met |
| phase_noise_stretch (tt) | at most -115 dBc/Hz | -113.9 dBc/Hz, Q 6 | model, estimate | missed, stretch |
| model_agreement | at most 1% | 0.75%, tt, Q 6 | model against extracted | met |
| logic_bench, logic_reset | 0 and 0 | 0 and 0 | Icarus | met |
| flow_drc | 0 | 0 | OpenROAD | met |
| flow_setup, flow_hold | at least 0 ns | 13.34 ns (ss, 1.60 V, -40 C), 0.104 ns (ff, 1.95 V, -40 C) | OpenSTA | met |

The project's own rows, from the same runs. Rows whose benches hold no
drawn block (detector, reference) are schematic; the bias bench loads the
tail with the extracted core, and the tuning network's benches (tune,
tune_swing, band_switch) run its extracted netlist, each merged.

| Row | Limit | Worst | Status |
|---|---|---|---|
| phase_noise_tail_loop (model, tt, the tail's and the loop's term alone) | at most -111 dBc/Hz | -118.2 dBc/Hz, Q 6 (-118.7 at Q 8) | met |
| hold_loop_margin (model, the loop after the hold) | at least 45 deg | 56.1 deg, ss_cold, Q 8 | met |
| kvco_ratio (model, codes 0 and 15, VCTRL 0.2 to 1.6 V) | at most 3 | 3.08, ff_hot, Q 8 (2.16 at tt, 2.60 at ss_cold) | missed, pending |
| bus_inductance (model, from the drawn geometry) | at most 40 pH | 35.9 pH | met |
| tap_error (schematic) | within 30 mV of tt | 7.4 mV, ff_hot | met |
| tap_mirror_vds (schematic) | at least 0.2 V | 0.226 V, ss_cold | met |
| band_switch_recovery (200 ns after codes 7 to 8, 0 to 15 and back) | at most 5 mV | 3.23 mV, ss_cold | met |
| rail_stress (tune_swing, VCTRL 0 V and VDD) | at most 1.95 V | 1.880 V, ff_hot | met |
| tuning_monotonic | at least 0 fF | 5.21 fF, ff_hot | met |
| tuning_range_low, tuning_range_high | at least 1.2 code steps | 3.49 and 3.48, ss_cold | met |
| varactor_range | at least 1.6 LSB | 3.65 LSB, ss_cold | met |
| tune_q | at least 30 | 70.8, ss_cold | met |
| frequency_settling (250 ns against 1 us) | at most 0.1% | 0.023%, ss_cold, Q 6 | met |
| stress_swing (freq's two cases) | at most 1.95 V | 1.800 V, ff_hot, Q 6 | met |
| stress_static | at most 1.0 of the supply | 0.965, ff_hot, Q 8 | met |
| standby_current (tt) | at most 100 uA | 99.2 uA | met |
| logic_reset_code, logic_load_code (top) | 8, then 7 | 8, then 7 at every corner | met |
| logic_load_step (top, read 400 ns after the load) | 0.5 to 2.5% | 1.19 to 1.35% | met |
| detector_balance (schematic) | 0.72 to 0.88 V | 0.784 to 0.841 V | met |
| detector_balance_mismatch (20 samples a corner) | mean +/- 3 sigma in 0.68 to 0.92 V | 0.742 to 0.866 V | met |
| detector_deficit | within 30 mV | -28.2 mV, ss_cold | met |
| detector_sinks | at least 0.1 V | 0.272 V, ss_cold | met |
| reference_phase_margin | at least 45 deg | 77.9 deg, ss_cold | met |
| reference_settling (set point within 1%, 1 us supply ramp) | at most 4 us | 3.52 us, ff_hot | met |
| reference_set_point | 0.25 to 0.35 V | 0.286 to 0.288 V | met |
| alc_standby_current | at most 40 uA | 27.8 uA, ff_hot | met |
| tail_headroom (with the extracted core) | at least 0.05 V | 0.177 V, ss_cold | met |
| enable_current | 1.5 to 3.5 mA | 1.68 to 1.97 mA | met |
| ibn_spread, tail_spread (1.62 to 1.98 V) | at most 3% | 0.97% and 1.47%, ss_cold | met |
| coil_q | within 2% of qcoil | 0.00003% | met, coil model |

`make montecarlo` runs 100 detector samples at each locked corner and 20
start-ups at tt, Q 6, and records them in `doc/montecarlo.rst` (not rerun
for this revision).

A second configuration, `signoff/crossings.toml`, runs the detector,
reference, tuning-network, bias, band-switch, core and start-up benches on
the schematic at six corners outside the locked set, where resistor
spread, temperature and process cross: tt, 1.8 V, 125 C, passives high;
tt, 1.8 V, -40 C, passives low; ss, 1.62 V, -40 C, passives low; ff,
1.62 V, 125 C, passives high; ff, 1.98 V, -40 C, passives low; fs, 1.8 V,
-40 C, passives low. In the same `make signoff`:

| Row | Limit | Worst at the crossings |
|---|---|---|
| amplitude | 0.64 to 0.96 V | 0.724 to 0.802 V |
| startup_time | at most 200 ns | 106.5 ns, ff_res_high_hot, Q 6 |
| startup_overshoot | at most 15% | 6.62%, ff_res_low_cold, Q 8 |
| detector_balance | 0.72 to 0.88 V | 0.788 to 0.830 V |
| reference_settling | at most 4 us | 3.70 us, tt_res_high_hot |
| tap_error | within 30 mV of tt | 25.0 mV, ff_res_high_hot |
| band_switch_recovery | at most 5 mV | 4.62 mV, ff_res_high_hot |
| rail_stress | at most 1.95 V | 1.894 V, ff_res_low_cold |
| tuning_monotonic | at least 0 fF | 5.96 fF, ff_res_high_hot |
| tuning_range_low, tuning_range_high | at least 1.2 code steps | 2.92, ff_res_high_hot |
| tune_q | at least 30 | 46.6, ff_res_high_hot |
| varactor_range | at least 1.6 LSB | 3.05, ff_res_high_hot |
| core_gm | at least 16.1 mS | 6.62 mS, ff_res_high_hot (missed, pending) |

A third configuration, `signoff/slow_hot.toml`, holds the slowest start-up
found outside the locked corners: ss, 1.62 V, 125 C with high passives,
code 15 at 0.2 V, Q 6, on the extracted core and tuning network. There
the tail is near its headroom and the swing still rises after 200 ns, so
the run lasts 2.5 us and its final value is read over its last 20%, after
the hold. In the same `make signoff` it reads t90 142.2 ns against
200 ns, a settled swing of 0.731 V and 0.08% of overshoot. Before the hold
was built, the same case ran to 0.739 V at 2 us and reached 90% of it at
about 199 ns; the hold now stops the slow rise about 0.9 us after enable,
and the follower carries the rest over about 0.1 ms, which no run covers.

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
| vco_core | 58.56 x 53.23 um | 294 fF | clean | 12 devices and 4 ports match |
| vco_tune | 112.15 x 304.65 um | 2240 fF | clean | 172 devices and 12 ports match |

The core's pairs are interdigitated about the tank's axis with dummies, the
nfet pair in a p-tap ring and the pfet pair in its own n-well on TAIL, and
TANKP and TANKN run mirrored on met4 and met5 to the coil's ports on one
edge. The tuning network is drawn about its ports: each bank unit (MIM,
switch, MIM and bias resistors) is one cell placed 15 times in a column on
the tank's axis, half the bank either side of the ports, with bit 0 at the
centre and the MSB units on every other slot. The three varactor groups
and their coupling MIMs and feeds sit either side of the column, each
varactor device with its own well tap on VCTRL, and the tank buses are a
met5 pair 62.4 um long either way, whose loop inductance (35.9 pH) and
d.c. resistance (0.37 Ohm) the model estimates from `layout/tune_buses.py`
and `vco_top` carries. `tests/faults/core_missing_via.patch` leaves out a
via row of the core's gate straps, and `signoff/vco_core.toml` shows LVS
catching it.

![Core layout](doc/plots/vco_core_layout.png) ![Tuning network layout](doc/plots/vco_tune_layout.png)

## Model and control logic

The model (`model/tank.py`, run by `model/bench.py` as the `model` bench)
finds the oscillation frequency where the coil's admittance, from
`model/coil.py`, cancels the circuit's capacitance, with the tuning
network behind the buses' estimated inductance. The tuning network's
capacitance and loss come from AC runs of its extracted netlist over all 16
codes and the control; each varactor group's curve is taken at every
control with its tap swept about its level and averaged over that group's
own gate swing. The core, loop and buffer come from a short run that drives
them with the swing at the operating tail current. The amplitude is the
loop's set point (the detector's known-answer deck) unless the tail runs
out. The model prints the K_VCO ratio over 0.2 to 1.6 V at codes 0 and 15
(row `kvco_ratio`), the buses' inductance (row `bus_inductance`), and
K_VCO against modulation frequency from an AC run of the tuning network
through each group's gate feed. Phase noise is an estimate from `.noise`
of each block at its bias point, the varactor taps' and feeds' noise
through each group's K_VCO included, and `doc/datasheet.rst` lists its
terms and the point they are taken at. The tail's noise near the carrier
is taken with the loop's own devices in it (VSTEER free at the offset, the OTA balanced at its
operating point by a source in series with the detector) and turned into
frequency noise by the whole circuit's own response: two transients at
tt, with and without a 250 uA step drawn out of the tail 1 us after
enable, once the hold is in place (row `phase_noise_tail_loop` holds that
term alone). The same deck's AC run gives the held loop's phase margin
(row `hold_loop_margin`). The bench holds the model against two
whole-circuit transients of its own, code 15 at 0.2 V and code 0 at 1.6 V.

`vco_ctrl` (`rtl/vco_ctrl.sv`) is one 4-bit register, loaded on `load` at
the rising edge of `clk`, reset to code 8 by `reset_n`. Two Icarus benches
check it against a reference model and with the clock stopped
(`benches/rtl.py`), and `flow/` runs the kit's stock OpenROAD flow to a
routed block and times it with OpenSTA one corner at a time
(`benches/flow.py`). `flow/ctrl_spice.py` writes the synthesised cells as a
transistor netlist, which the `top` bench uses to load code 7 over code 8
during its run. Two planted faults come with them:
`tests/faults/ctrl_reset_code.patch` (reset to code 0, caught by
logic_bench) and `tests/faults/varactor_row_left_out.patch` (half of the
top varactor group left out of the drawn tuning network, caught by the
model's K_VCO ratio at tt, Q 6, through `tests/faults/model_kvco.sh`).

The model holds the transistors' frequency at the band's ends within
0.75% (tt, Q 6). Against the transistors' settled sweep (`make sweep`,
`doc/sweep.rst`) it agrees on each band's ends and range, but its K_VCO
peaks sit about 0.05 V lower in control, so at the steps nearest the
control's ends the two differ by up to 24.6% at tt, against the 20% the
cross-check allows (listed in `signoff/pending`).

## Commands

| Command | What it does |
|---|---|
| `make` | the whole circuit (`top` bench) at tt, Q 6 and 8, printing frequency and divider swing; it builds the layouts and the control logic's netlist first |
| `make test` | the unit tests of the measurements, then the whole `signoff run` of each configuration, side by side, with their timing and a table of cpu time by bench |
| `make BENCH` | one bench at tt, for example `make startup` or `make band_switch`, after building what it needs |
| `make startup-settled` | the start-up at ss, 1.62 V, 125 C with high passives, code 15 at 0.2 V, Q 6, read against the swing settled at 2.5 us (`signoff/slow_hot.toml`) |
| `make coil-netlist` | types `spice/coil.spice` out from `model/coil_netlist.py` |
| `make layout` | draws the core and the tuning network into `build/gds/` |
| `make merged` | extracts them through their own configurations and merges their parallel fingers into `build/merged/`, the netlists that the whole circuit's benches simulate |
| `make ctrl-netlist` | synthesises `vco_ctrl` with the stock flow and writes its cells as a transistor netlist, `build/ctrl/vco_ctrl.spice` |
| `make rtl`, `make flow`, `make model` | the logic's Icarus benches, its routed block, and the model, each at tt |
| `make sweep` | VCTRL in 0.1 V steps, each a settled run of its own, at codes 0, 7 and 15 at tt and codes 0 and 15 at ss_cold and ff_hot on the extracted transistors, held against `freq` and the model and written to `doc/sweep.rst` (about 50 minutes on 8 cores) |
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

The oscillation period is about 0.41 ns. Whole-circuit transients that read
a frequency use a largest step of 8 ps, about 50 points a cycle; in the
first release, one run of `freq`'s code 0 case at tt read the frequency
about 0.1% lower at 8 ps than at 4 ps, the same for every case, which the
frequency rows' margins take. `top` uses 16 ps; in the first release this
read its frequency at tt, Q 6 0.36% below an 8 ps run of the same bench
(2.387 against 2.396 GHz), with the settling and the code step nearly
unchanged, since every reading of a run shares the offset. `startup`,
`alc_step` and `power` read no frequency and use 12 ps, which samples each
cycle's peak within 0.4%, and `tune_swing` uses 8 ps, whose fundamental over
whole cycles is within 0.1% of a 4 ps run's. The whole-circuit transients
and `tune_swing` use the sparse solver KLU; no `.noise` or AC deck does.
Each saving was measured on one bench at tt and is recorded in
`doc/ci_budget.rst`.

| Bench | Length |
|---|---|
| startup | 250 ns from enable, two cases, final value over the last 20% |
| top | 1.425 us from enable; 50 cycles read from 251 ns and from 975 ns, code 7 loaded at 1 us and 40 cycles read from 1.4 us |
| model | the tuning network's AC over 16 codes and 29 controls, each varactor group's tap swept over 19 levels at each of those controls, the fixed part driven for 64 ns, then code 15 at 0.2 V and code 0 at 1.6 V from enable for 262 ns, 20 cycles read from 251 ns; at tt also two runs of 1.5 us side by side at the 2.44 GHz point (16 ps), one with a 250 uA tail step at 1 us, every cycle read over the 500 ns after it |
| startup_settled | 2.5 us from enable at ss, 1.62 V, 125 C, code 15 at 0.2 V, Q 6, final value over the last 20% |
| power | 200 ns |
| freq | 282 ns a case, 50 cycles read from 251 ns, two cases (code 15 at 0.2 V, code 0 at 1.6 V) |
| alc_step | 650 ns, the loss switched in at 250 ns and out at 450 ns |
| tune_swing | 15 cycles of a 0.96 V sine on 23 copies of the tuning network, the last 12 read |
| band_switch | the tuning network alone with the loop block's taps, 5.3 us: codes 7, 8, 7, 0, 15 and 0, 1 us each, read 200 ns and 995 ns after each switch |
| push | 282 ns a case, 50 cycles read from 251 ns, at 1.75 and 1.85 V, at the code and control that put tt at 2.44 GHz (code 7, 1.2 V at Q 6 and 1.07 V at Q 8) |
| detector | an operating point and two driven swings of 210 cycles |

The `make test` of 342b437, run by `.ci/run` on a clean clone on 8
cores, took 30.3 minutes and 179 CPU-minutes. The five configurations ran
side by side in 1791 s: `signoff/vco.toml` took 8959 s of cpu time, with its
longest single run 403 s (`top`, tt, Q 6), `signoff/crossings.toml` 1210 s,
`signoff/slow_hot.toml` 360 s, and the core's and the tuning network's own
configurations 11 and 36 s. The table of cpu time by bench in the same log
puts the model (2676 s, with the whole-circuit response runs of its
phase-noise term), `top` (1988 s) and `startup` (1291 s, with 717 s more at
the crossings) first. The previous revision took 129 and 138 CPU-minutes in
two runs; the held tail's runs add about 25 CPU-minutes
(`doc/ci_budget.rst`), and a run of d10c12a on the same machine, with the
same figures, took 205; that of c7ef669 took 34.4 minutes and 196 CPU-minutes, and that of 7785d5f 43.1 and 265. This is over the 120 CPU-minutes and 20 minutes CI
aims at, which is listed in
`signoff/pending`. `make test` prints these figures for each
configuration. `signoff/blocks.toml` holds the undrawn blocks and the
benches that the whole circuit and the crossings share.

## Documents

- `doc/datasheet.rst`: the IP as its integrator sees it, with the figures of the last `make signoff`.
- `doc/design_review.rst`: the design review's findings and the run that covers each.
- `doc/design_failures.rst`: each design failure met so far, with its cause and fix.
- `doc/ci_budget.rst`: the sign-off's cpu time, each saving measured, and every row's worst figure before and after it.
- `doc/montecarlo.rst`: the figures of the last `make montecarlo`.
- `doc/sweep.rst`: the transistors' tuning sweep of the last `make sweep`.
- `signoff/pending`: every row, cell and fault not met or not built yet.
