# invslope — a dual-slope integrating ADC on SKY130

invslope is a dual-slope integrating ADC IP for the slow housekeeping inputs (battery, thermistor,
bridge sensors) of a battery-powered microcontroller, on SKY130 (sky130A). From a 1 MHz clock it
converts at 8 bits at about 1.5 kS/s or 10 bits at about 430 S/s (MODE pin), drawing at most 12 uA
from 1.8 V with its logic. Input span: 0 to 0.8 V above a 0.9 V common mode, against a reference
0.8 V below it.

Its technique: the integrator OTA's PMOS input pair is sized for flicker. A conversion integrates
for hundreds of microseconds, so the pair's 1/f noise lands in the code; W·L is chosen so the 1/f
corner of the OTA's input noise sits below the conversion's noise bandwidth, 1/(2·1024 us) = 488 Hz,
and the `ota_noise` bench shows that corner from `.noise`. The pair is lvt PMOS, W/L = 200/5 um
(1000 um² each), in weak inversion at 0.625 uA; its corner is 156 Hz on the extracted OTA (see the table).

Hand-written SPICE on the kit's devices (`spice/`), SystemVerilog control (`rtl/`), plain ngspice
decks (`benches/`), Magic Tcl layouts of the OTA and the comparator (`layout/`), a real-number
model of the analog part (`model/`) and the control through the stock OpenROAD flow (`flow/`).
The product's figures are in the datasheet, [`doc/datasheet.md`](doc/datasheet.md). Design notes
and failures: `doc/design-notes.md`; the design review table: `doc/design_review.rst`.

## Block diagram

```
 VIN   ──[S_in8 ]──┐               ┌──[S_in10 ]── VIN      S_in: T-switch (2 TGs, shunt to VCM)
 VREFN ──[S_ref8]──┴─ N8       N10 ─┴──[S_ref10]── VREFN
                      │         │
                     R8      R10 = 4·R8          res_xhigh_po w 0.35: 8 and 32 equal 1.27 Mohm units
                      └────┬────┘
                          SUM ───┬──── C_int 48 pF (4 x MIM) ──┐
                           │     └──── S_rst ──────────────────┤
                           └──(−)                               │
                 VCM ─────────(+) OTA (lvt PMOS pair 200/5) ── VOUT ──(+) CMP ── buf ──► CMP_OUT
                                                         SUM ────────(−)
 BIAS: beta multiplier + start-up, EN ──► IB_OTA (sink), IB_CMP (source); ENB parks OTA and CMP
 CTRL (rtl/invslope_ctrl.sv) ◄── CMP_OUT; phases ──► kit inverters on VDDA ──► switches;
      CODE[9:0], DONE, BUSY, OVR, UNR
```

Files: `spice/bias.spice`, `ota.spice`, `cmp.spice`, `tg.spice`, `rint.spice`, `cint.spice` (leaf
cells, one subcircuit each); `spice/integrator.spice` and `spice/adc.spice` (parents, included by
the decks); `layout/invslope_ota.tcl` and `layout/invslope_cmp.tcl` (the drawn blocks);
`rtl/invslope_ctrl.sv` (control), `model/invslope_model.sv` (the real-number model of the
integrator and the comparator), `tb/` (the logic bench around the model, the model's harness, the
gate-level bench and the co-simulation wrapper), `flow/` (the stock flow's configuration, SDC, the
script and its OpenSTA step).

## Results

Every figure below is from `signoff run` on the configurations in `signoff/`, as `make test` runs
them. The OTA and the comparator are **extracted** from their layouts (Magic, capacitance only).
The bias, the switches, R8/R10 and C_int are **schematic** (hand-written SPICE with junction areas
and estimated wire loads). The control is co-simulated from its RTL in Icarus. "Model" means the real-number model,
`model/invslope_model.sv`, with its parameters from block runs that the same bench makes at that
corner on the same netlists (section "The real-number model" below). Corners: tt (1.8 V,
27 C), ss_cold (ss, 1.7 V, −40 C, passives high), ff_hot (ff, 1.9 V, 85 C, passives low), listed in
that order. In the tables, "extracted" means the block's own netlist is its extracted layout (a
bench's loads may include the bias and C_int as schematic), and "mixed" means a whole converter
with the OTA and the comparator extracted and the bias, switches, R8/R10 and C_int as schematic.
Each run writes its whole table to `build/signoff/NAME/spec/table.md`. Note that
signoff's table for `signoff/invslope.toml` says "met on the schematic" on every row, the drawn
blocks' rows too. Its notes list the cells that it simulated from SPICE with no layout extracted,
and the OTA and the comparator are not among them. The run folder's `netlists/` holds their
extracted netlists, and the figures differ from `--schematic` runs (table below).

| row (limit) | bench | corners | netlist | figure | status |
|---|---|---|---|---|---|
| code8_typ: 8-bit, five inputs 1/32–31/32 FS, ≤ 2 LSB | adc8_five | tt | mixed | 0 LSB (codes 8, 64, 128, 192, 248) | met |
| code8_corners: 8-bit, three inputs, ≤ 3 LSB | adc8_three | all three | mixed | 0, 0, 0 LSB (codes 8, 128, 248 at each) | met |
| order8_corners: codes in order, step ≥ 1 | adc8_three | all three | mixed | 120 codes | met |
| code10_typ: 10-bit at 31/32 FS, ≤ 4 LSB | adc10_fs | tt | mixed | 0 LSB (code 992) | met |
| ota_dc_gain ≥ 55 dB (worst of VOUT = VCM and 0.25 V), extracted OTA | ota_ac | all three | extracted | 84.0, 83.9, 74.2 dB | met |
| ota_phase_margin ≥ 60 deg (C_int + comparator load), extracted OTA | ota_ac | all three | extracted | 80.5, 82.4, 78.3 deg | met |
| ota_noise ≤ 10 uV rms, 1 Hz–10 kHz, extracted OTA, **estimated from .noise** | ota_noise | tt | extracted | 5.39 uV | met (stretch 6 uV met too) |
| ota_flicker_corner ≤ 488 Hz, extracted OTA, **estimated from .noise** | ota_noise | tt | extracted | 156 Hz | met |
| offset_sigma ≤ 3 mV (OTA + 1.9 × comparator, untrimmed, 30 fixed seeds) | offset_mc | tt | extracted | 1.71 mV | met |
| analog_current ≤ 10 uA (mean VDDA current while converting, transient) | adc8_five | tt | mixed | 7.16 uA | met |
| bias_startup_time ≤ 50 us (ramps of 1 us and 1 ms, and EN low → high) | bias_startup | all three | schematic bias | 0.75, 0.75, 0.64 us | met |
| bias_startup_current ≥ 20 nA | bias_startup | all three | schematic bias | 243, 179, 320 nA | met |
| logic_bench, logic_reset: failures 0, unknown outputs 0 (control around the model) | logic_tb | none (RTL) | RTL and model | 0, 0 | met |
| model_agreement: model against transistors, 8-bit, three inputs, ≤ 1 LSB | model_vs_tr | all three | model and mixed | 0, 0, 1 LSB | met |
| model_ramp_inl (stretch): 10-bit INL ≤ 1 LSB | model_ramp | tt | model | 0 LSB (under ½ LSB, the ramp's resolution) | met |
| flow_route: violations after detailed routing, 0 | logic_flow | none (flow) | routed | 0 | met |
| flow_setup, flow_hold: worst slack ≥ 0 at slow and fast, 5% derate | logic_flow | none (flow) | routed, extracted RC | 9.41 ns, 0.204 ns | met |
| logic_power (stretch, 3.6 uW): typical library, VCD of an 8-bit and a 10-bit conversion | logic_flow | none (flow) | routed, extracted RC | 3.19 uW | met |
| goal total_current_ua ≤ 12 uA: analog_current + logic_power / 1.8 V | adc8_five, logic_flow | tt | mixed, routed | 8.93 uA | met |

The project's own rows (review findings, `doc/design_review.rst`):

| row (limit) | bench | corners | netlist | figure | status |
|---|---|---|---|---|---|
| switch_ron: each switch over its node range ≤ 100 kΩ (R1) | tg_ron | all three | schematic | 10.1, 47.3, 6.2 kΩ (S_in T-switch the worst) | met |
| switch_ron_sweep: S_rst over 0.1–1.7 V ≤ 100 kΩ (R1) | tg_ron | all three | schematic | 7.3, 22.5, 5.1 kΩ | met |
| sum_leakage: off switches into SUM ≤ 20 pA (R11) | sum_leak | all three | schematic | 0.008, 0.0005, 3.1 pA | met |
| sum_leakage_low_supply: the same at VDDA = 1.7 V (a crossing that once failed) | sum_leak | all three at 1.7 V | schematic | 0.009, 0.0005, 3.1 pA | met |
| cmp_delay8: comparator delay at 1.1 mV/us ≤ 0.7 us (budget), extracted comparator | cmp_delay | all three | extracted | 0.55, 0.66, 0.48 us | met |
| ota_current: the OTA's own current ≤ 4.5 uA (budget, tt) | ota_ac | tt | extracted | 4.44 uA | met |
| offset_sigma_corners: offset sigma ≤ 3 mV at the extremes (R9) | offset_mc | ss_cold, ff_hot | extracted | 1.75, 1.75 mV | met |
| en_sequence: EN/START sequences, codes ≤ 2 LSB; exactly 2 DONEs (R5, R7) | adc_en | tt | mixed | 0 LSB (128, 128); 2 | met |
| over_range_flag, over_range_code: 1.06 FS gives OVR and 255 (R4) | adc8_ovr | tt | mixed | 1; 255 | met |
| model_code8: the model's 8-bit code error at adc8_five's five inputs ≤ 2 LSB | model_five | all three | model | 0, 0, 1 LSB | met |

The drawn blocks have configurations of their own, `signoff/invslope_ota.toml` and
`signoff/invslope_cmp.toml` (kind analog). Each requires zero DRC errors in the kit's KLayout deck
and in Magic's full rules, an LVS match, and its rows on the extracted netlist at the three corners.

| block | size | DRC | LVS | rows on the extracted netlist |
|---|---|---|---|---|
| OTA (`layout/invslope_ota.tcl`) | 267 × 208 um (55,606 um²) | 0 errors | match (58 devices, 7 ports) | ota_dc_gain, ota_phase_margin (every corner), ota_noise, ota_flicker_corner (tt): met |
| comparator (`layout/invslope_cmp.tcl`) | 89 × 149 um (13,145 um²) | 0 errors | match (74 devices, 7 ports) | cmp_delay8 (every corner): met |

Schematic against extracted, same benches and corners (`signoff sim ... --schematic`, wire
estimates removed, against `signoff run`):

| figure | schematic | extracted |
|---|---|---|
| ota_ac dc_gain_db | 84.04, 83.94, 74.23 dB | 84.04, 83.93, 74.22 dB |
| ota_ac pm_deg | 80.55, 82.36, 78.30 deg | 80.55, 82.38, 78.35 deg |
| ota_noise vn_1_10k_uv, corner_hz (tt) | 5.386 uV, 156.4 Hz | 5.394 uV, 156.0 Hz |
| cmp_delay delay8_us | 0.387, 0.431, 0.328 us | 0.549, 0.662, 0.484 us |
| cmp_delay delay10_us | 0.419, 0.459, 0.382 us | 0.593, 0.662, 0.533 us |
| offset_mc offset_in_mv, sigma of 30 samples | 1.58, 1.59, 1.51 mV | 1.71, 1.75, 1.75 mV |

The comparator's wiring slows it by about 0.16–0.23 us, as parasitics would. The OTA's phase margin
rises by up to 0.05 deg where it should fall, because Magic's extraction counts about 4% more Cc
(design notes, Layout). The two offset columns draw their samples over different instance lists,
so they differ by about the spread of a 30-sample sigma (±13%).

All three configurations give **SIGNOFF PASS**: every locked row and the project's own rows are
met at their corners, the goal `total_current_ua` is met and the four planted faults are caught, and
`signoff/pending` holds no row. CI (`.ci/run` in a fresh clone with an empty HOME, the three
configurations side by side) took 22 min 33 s on 8 cores on 2026-12-25 and gave the figures above.

### The real-number model

`model/invslope_model.sv` is the integrator and the comparator in real-number SystemVerilog,
converting with the unchanged control RTL: finite gain over the output swing and one pole at the
OTA's unity-gain frequency, its offset, R8/R10 with their distributed lag, each switch's
on-resistance, the comparator's offset and its delay as a power law of the run-down slope, and the
OTA's `.noise` estimate plus 4kTR of R as a seeded sequence. `scripts/model_bench.py` is the
command bench: at the sign-off's corner it runs four block decks through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST` (`benches/model_ota.sp`, `benches/model_rsw.sp`, `benches/offset_mc.sp` without
a seed, `benches/cmp_delay.sp`), turns their figures into the model's parameters, and converts. Each
of its three benches makes its own block runs; nothing is cached.

| bench | what it converts | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model_vs_tr | adc8_three's inputs: model codes, transistor codes (mixed), worst difference | 8, 128, 248; 8, 128, 248; 0 LSB | 8, 128, 248; 8, 128, 248; 0 LSB | 8, 127, 247; 8, 128, 248; 1 LSB |
| model_five | adc8_five's five inputs: model codes, worst error | 8, 64, 128, 192, 248; 0 LSB | 8, 64, 128, 192, 248; 0 LSB | 8, 63, 127, 191, 247; 1 LSB |
| model_ramp | a 10-bit ramp in ½-LSB steps: INL, DNL (histogram, terminal) | INL 0, DNL 0 LSB: every inner code took exactly two samples | — | — |

`make ramp` runs `model_ramp` at tt and records its output, with the parameters it used, in
`runs/model_ramp.txt`, failures too. The INL's resolution is one ramp step, ½ LSB, so the figure
says the model's INL is under ½ LSB. The ramp's samples sit a third of a step off the ideal
transitions; on them, the first run gave 0.50 LSB from code 1 alone (one sample short). The model's
codes sit about half a count below the transistors' at ff_hot (design notes, Real-number model).

### The control through the stock flow

`flow/flow.sh` (bench `logic_flow`) runs the kit's stock OpenROAD flow (sky130hd) on the control
with its slow and fast Liberty, then times the routed design with its extracted parasitics at the
slow and the fast corner with a 5% derate, and takes the power at the typical library from the VCD
of a gate-level Icarus run of the routed netlist (one 8-bit and one 10-bit conversion). Figures:
no route violation, setup slack 9.41 ns (slow), hold slack 0.204 ns (fast), logic power
3.19 uW at 1 MHz (registers 1.77 uW, clock tree 1.13 uW, the rest of the logic 0.29 uW, leakage 1.3 nW). With the analog current, the total at tt is
7.16 + 3.19 / 1.8 = 8.93 uA against the 12 uA goal.

### Planted faults

| fault | patch | caught by |
|---|---|---|
| `bias_startup_on_nb` (circuit) | the bias's start-up pull-down on NB instead of PB | bias_startup_current |
| `ota_layout_z_via` (layout) | the OTA's Cc-to-Rz via stack at Rz's other end | ota_phase_margin |
| `tg_pmos_regular` (circuit, moving the model) | the transmission gate's PMOS regular instead of lvt | model_code8 (model_five) |
| `ovr_raw_count` (logic) | over-range tested on the raw count | logic_bench (logic_tb) |

### The converter under mismatch

`make mismatch` runs `adc8_three` at tt with 8 fixed-seed mismatch samples (mixed netlist: the
extracted OTA and comparator, the rest schematic) and records the result in
`runs/adc8_mismatch.txt`, failures too. It is too long for the sign-off run.

| sample | codes (ideal 8, 128, 248) | in order, within 3 LSB | VOUT − VCM in RESET (mV) |
|---|---|---|---|
| nominal | 8, 128, 248 | yes | 0.05 |
| 1 | 8, 128, 248 | yes | −0.09 |
| 2 | 8, 128, 248 | yes | 0.67 |
| 3 | 7, 127, 248 in its log; voided | listed miss (see below) | −0.36 |
| 4 | 8, 128, 248 | yes | −0.12 |
| 5 | 7, 127, 247 | yes | 0.63 |
| 6 | 9, 129, 249 | yes | −0.14 |
| 7 | 8, 128, 248 | yes | −0.10 |
| 8 | 8, 128, 248 | yes | 0.21 |

Seven of the eight samples give codes in order and within 3 LSB (at most 1 LSB off). Sample 3 is a
listed miss: signoff voids the run, because ngspice printed an error ("out of range for ^" in the
behavioural body of one R8 segment, res_xhigh_po) during the first Newton steps of the operating
point. ngspice then reached the operating point by gmin stepping and the conversion ran, but a run
with an error in it gives no figure. R8 and R10 stay res_xhigh_po, as specified.

### Currents

| block | tt (uA) | ss_cold (uA) | ff_hot (uA) | bench (figure) |
|---|---|---|---|---|
| OTA | 4.44 | 3.16 | 5.96 | ota_ac (idd_ota_ua), output at VCM |
| comparator, with its IB feed | 2.21 | 1.62 | 2.92 | cmp_delay (idd_cmp_ua), inputs balanced |
| bias, with its IB_CMP output | 0.73 | 0.54 | 0.96 | bias_startup (idd_bias_ua) |

The converter draws 7.16 uA while converting at tt (`adc8_five`, extracted OTA and
comparator). With EN low it draws 0.47 nA (`adc_en`, tt, extracted OTA and comparator).

### Noise

The noise figures are estimates from `.noise`. ngspice has no periodic noise analysis and its
devices are silent in transient, so the OTA's input noise is taken at one operating point, alone, as
a unity follower, and integrated over 1 Hz–10 kHz by `scripts/noisefit.py` (tested in
`tests/test_noisefit.py`).

ngspice gives res_xhigh_po's body no thermal noise, so R8 and R10 are in no `.noise` figure. The
converter's input noise is therefore stated as the OTA's estimate plus the resistor's 4kTR over the
conversion's noise bandwidth 1/(2·T1), sqrt(4kTR/(2·T1)) at 300 K with the nominal R, and the
two added as an rms sum:

| mode | R | T1 | 1/(2·T1) | 4kTR term | OTA (`ota_noise`, tt, extracted, 1 Hz–10 kHz) | total, rms sum | in LSB |
|---|---|---|---|---|---|---|---|
| 8-bit | R8 = 10.15 MΩ | 256 us | 1953 Hz | 18.1 uV | 5.39 uV | 18.9 uV | 0.006 |
| 10-bit | R10 = 40.6 MΩ | 1024 us | 488 Hz | 18.1 uV | 5.39 uV | 18.9 uV | 0.024 |

The OTA's term is its 1 Hz–10 kHz figure, wider than either conversion band, so the totals are upper
bounds for that part. The resistor term does not depend on the mode, because R·1/(2·T1) is the same.

![input noise](doc/ota_noise.png)

The plot is generated by `scripts/plot_noise.py` from the spectrum of `ota_noise` at tt in the
sign-off run (`build/signoff/invslope/spec/ota_noise/tt/`, extracted OTA).

### Layout

![OTA layout](doc/layout_ota.png)

![comparator layout](doc/layout_cmp.png)

Both pictures are generated by `make layout-png` (`scripts/plot_layout.py`, KLayout's Python
module) from the GDS that `make layout` builds in `build/layout/`. No GDS, `.mag` or extraction
output is committed.

![a conversion](doc/conversion.png)

The conversion above is from `make demo` at tt with the OTA and the comparator extracted
(`scripts/plot_conversion.py`).

## Set-up

The project needs, on the machine: ngspice 45 with d_cosim (Icarus), Icarus Verilog, Yosys,
OpenROAD with its flow scripts (`$FLOW_HOME`), Magic, Netgen and KLayout, the SKY130 kit in `$PDK_ROOT`, Python 3 with numpy and pytest, and
**`signoff`**, the project's sign-off tool. Only a `signoff run` whose last line reads
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failure stands on the pending list
(`signoff/pending`), which `make test` prints.

    make            # the co-simulation binary and the layouts (build/layout/*.gds)
    make test       # unit tests, then 'signoff run' on every configuration in signoff/, side by side, then the pending list
    make demo       # one 8-bit conversion on transistors at typical (tt); prints its code
    make mismatch   # the converter under mismatch (adc8_three, 8 fixed seeds, tt); recorded in runs/
    make ramp       # the model's 10-bit ramp and its INL at tt; recorded in runs/
    make plots      # renews the datasheet's PNGs in doc/ (matplotlib; runs make ramp and make demo)
    make layout-png # renders the layouts to doc/layout_*.png ($PYTHON_EXE, which has KLayout's module)

`.ci/run` installs what the tests use and calls `make test`. The plot scripts also import
matplotlib (`python3 -m pip install matplotlib`), which CI does not need.

While designing, one bench at one corner: `signoff sim signoff/invslope.toml BENCH --corner tt`
(add `--schematic` to simulate the drawn blocks from their schematics).

## Conversion and fixed delays

RESET 128 cycles, INTEGRATE 2^N, DEINTEGRATE to the comparator's trip (at most 2^N·9/8 + D),
DONE 1; WAKE (128 cycles) follows EN rising. Code = raw count − D, with one fixed delay D per mode,
a design constant never trimmed per part: D8 = 3, D10 = 5 counts (2 for the synchroniser and the
counting convention, plus the comparator delay at the mode's run-down slope and the resistor lag
R·Cd/6, rounded). They were set from the transistor runs at typical (design notes, Fixed
delays). OVR: count − D ≥ 2^N or no trip; UNR: a trip seen at a raw count below D. Every offset is
untrimmed.
