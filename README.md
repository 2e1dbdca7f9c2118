# haztank: 2.4 GHz LC VCO on SKY130

haztank is a 2.4 GHz LC voltage-controlled oscillator, hard IP for the
synthesiser of a Bluetooth Low Energy transceiver on SKY130 (sky130A). From
1.8 V it covers 2.35 to 2.55 GHz with a 4-bit band code and a control
voltage, and it holds a differential tank swing of 0.8 V peak over 1.62 to
1.98 V and -40 to 125 C without trimming. The circuit is a complementary
cross-coupled core fed from a PMOS tail mirrored from IREF. An amplitude loop
(a MIM-coupled peak detector, an identical replica and a five-transistor OTA)
steers part of the tail, and its output is preset while EN is low, so the
tail starts at full current at enable and the loop only trims it. A CML
buffer drives the divider's input. The coil is a planar spiral outside the
drawn core, modelled as a pi network.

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

Every figure below is from the schematic (hand-written SPICE with junction
areas and estimated wire loads, nothing drawn or extracted yet), taken from
one whole `signoff run` of this revision (`make signoff`). The worst case is
over the corners tt, ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot
(ff, 1.98 V, 125 C, passives low) and coil Q 6 and 8, unless the row names
one corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| f_low | at most 2.35 GHz | 2.319 GHz | ff_hot, Q 8 | met, schematic |
| f_high | at least 2.55 GHz | 2.741 GHz | ss_cold, Q 6 | met, schematic |
| amplitude | 0.64 to 0.96 V | 0.715 to 0.906 V | ff_hot, Q 8 | met, schematic |
| amplitude_mismatch | 0.64 to 0.96 V | 0.739 to 0.825 V | tt, Q 6, sample 2 of 6 | met, schematic |
| startup_time | at most 200 ns | 119.4 ns | ss_cold, Q 6 | met, schematic |
| startup_overshoot | at most 15% | 7.1% | tt, Q 8 | met, schematic |
| power | at most 20 mW | 8.83 mW | tt, Q 6 | met, schematic |
| function_typical | 2.35 to 2.55 GHz | 2.418 to 2.430 GHz | tt | met, schematic |
| function | at least 0.3 V | 0.461 V | ss_cold, Q 6 | met, schematic |
| alc_stability | at most 15% | 11.1% | ff_hot, Q 8 | met, schematic |
| pushing (stretch) | at most 40 MHz/V | 38.9 MHz/V | tt, Q 8 | met, schematic |
| code_overlap | at least 20% | not measured | | pending, model not built |
| phase_noise | at most -108 dBc/Hz | not measured | | pending, model not built |
| model_agreement | at most 1% | not measured | | pending, model and layout not built |
| logic_bench, logic_reset, flow_drc, flow_setup, flow_hold | | not measured | | pending, vco_ctrl not built |

The project's own rows:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| coil_q | Q within 2% of qcoil | 0.00003% | tt | met, coil model |
| varactor_range | at least 1.6 LSB | 1.99 LSB | ss_cold | met, schematic |
| tune_q | at least 30 | 87.9 | ff_hot | met, schematic |
| tuning_range_low (code 15) | at least 1.2 code steps | 1.27 | ss_cold, Q 6 | met, schematic |
| tuning_range_high (code 0) | at least 1.2 code steps | 1.38 | ss_cold, Q 6 | met, schematic |
| tail_headroom | at least 0.05 V | 0.206 V | ss_cold | met, schematic |
| enable_current | 1.5 to 3.5 mA | 1.76 to 2.75 mA | ss_cold | met, schematic |
| detector_balance | 0.72 to 0.88 V | 0.902 V | ff_hot | missed, schematic, pending |
| detector_deficit | within 30 mV | -27.0 mV | ff_hot | met, schematic |
| detector_sinks | at least 0.1 V | 0.124 V | ss_cold | met, schematic |

The detector balances above its window at ff_hot because the set point is
a mirrored IREF in one res_high_po, which follows the resistor's spread and
temperature and, through the mirrors, the supply. The settled amplitude at
that corner is still inside its row (0.906 V).

A second configuration, `signoff/crossings.toml`, runs the `detector` and
`startup` benches at four corners outside the locked set, where resistor
spread, temperature and process cross. Its figures come from a
`signoff run` of that configuration on this revision, on the schematic.

| Corner | Process, supply, temperature, passives | Amplitude | t90 | Overshoot | Detector balance |
|---|---|---|---|---|---|
| tt_res_high_hot | tt, 1.8 V, 125 C, high | 0.865 to 0.920 V | 92.7 ns | 0.3% | 0.960 V (missed) |
| tt_res_low_cold | tt, 1.8 V, -40 C, low | 0.701 to 0.727 V | 51.6 ns | 18.5% (missed) | 0.672 V (missed) |
| ss_res_low_cold | ss, 1.62 V, -40 C, low | 0.646 to 0.676 V | 98.3 ns | 6.8% | below 0.64 V (missed) |
| ff_res_high_hot | ff, 1.62 V, 125 C, high | 0.790 to 0.890 V | 96.9 ns | 0.4% | 0.923 V (missed) |

The amplitude stays inside 0.64 to 0.96 V at the crossings only because the
tail's fixed part and its largest current bracket it, and the start-up
overshoot misses at tt_res_low_cold, Q 8. `doc/design_failures.rst` gives the
causes. Every open item, with its reason and best figure, is listed in
`signoff/pending`, which `make test` prints.

![Envelope of the tank swing from enable](doc/plots/startup.png)

The start-up plot comes from the `startup` runs of a whole `signoff run`
of the schematic and is made by `doc/plots/plot_startup.py` (not run in CI).
At ss_cold, code 15 and Q 6 the swing becomes visible only after about
50 ns, because the small-signal loop gain there is low; t90 is still met.

## Commands

| Command | What it does |
|---|---|
| `make` | the whole circuit (`top` bench) at tt, Q 6 and 8, printing frequency and divider swing |
| `make test` | the unit tests of the measurements, then the whole `signoff run` of each configuration with its timing |
| `make BENCH` | one bench at tt, for example `make startup` |
| `make coil-netlist` | types `spice/coil.spice` out from `model/coil_netlist.py` |

`make test` is the test command, and `.ci/run` calls it. The project needs
the `signoff` command, which runs the benches at each corner and holds each
figure to its row. Only SIGNOFF PASS, its last line, is signed off. While
anything stands in `signoff/pending` the last line is SIGNOFF OPEN.

The other tools are ngspice (45), make, patch, and python3 with numpy,
scipy and pytest. The kit is sky130A under `$PDK_ROOT` (default `/opt/pdk`).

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

One whole-circuit run at tt set the bench lengths. The oscillation period is
about 0.41 ns, and every transient uses a largest step of 4 ps, about 100
points a cycle.

| Bench | Length |
|---|---|
| startup | 300 ns from enable (about 730 cycles), final value over the last 20% |
| top, power | 200 ns; top reads 50 cycles after 175 ns |
| freq | 66 ns a case, 50 cycles counted after 40 ns, six cases |
| push | 156 ns a case, 50 cycles after 130 ns |
| alc_step | 800 ns with the reference stepped by -20% and back |
| detector | 120 ns a swing, read over the last 20 ns |

In one `make signoff` run of this circuit, the whole `signoff run` of
`signoff/vco.toml` took 482 s of wall time on 8 cores, and its longest single
run was 152 s (`alc_step`, ff_hot, Q 6). That of `signoff/crossings.toml`
took about 150 s. `make test` prints these figures for each configuration.
`signoff/blocks.toml` holds the leaf blocks and the two benches that both
configurations run.

## Documents

- `doc/design_review.rst`: the design review's findings and the run that covers each.
- `doc/design_failures.rst`: each design failure met so far, with its cause and fix.
- `signoff/pending`: every row, cell and fault not met or not built yet.
