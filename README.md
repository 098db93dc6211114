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
(1000 um² each), in weak inversion at 0.625 uA; its corner is about 157 Hz (see the table).

Hand-written SPICE on the kit's devices (`spice/`), SystemVerilog control (`rtl/`), plain ngspice
decks (`benches/`). Design notes and failures: `docs/design-notes.md`; the design review table:
`docs/review.md`.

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
the decks); `rtl/invslope_ctrl.sv` (control), `tb/` (its bench and the co-simulation wrapper).

## Results

Every figure below is from `signoff run signoff/invslope.toml` as `make test` runs it (in CI, from a
fresh clone), on the **schematic** netlists (hand-written SPICE with junction areas and estimated wire
loads; nothing is drawn yet), with the control co-simulated from its RTL in Icarus. Corners: tt
(1.8 V, 27 C), ss_cold (ss, 1.7 V, −40 C, passives high), ff_hot (ff, 1.9 V, 85 C, passives low);
figures are listed in that order. The block benches (ota_ac, ota_noise, offset_mc, cmp_delay) take
their bias currents from the bias block, as the converter does, so each corner's figure uses that
corner's own bias current. Each run writes the whole table to
`build/signoff/invslope/spec/table.md`.

| row (limit) | bench | corners | figure | status |
|---|---|---|---|---|
| code8_typ: 8-bit, five inputs 1/32–31/32 FS, ≤ 2 LSB | adc8_five | tt | 0 LSB (codes 8, 64, 128, 192, 248) | met |
| code8_corners: 8-bit, three inputs, ≤ 3 LSB | adc8_three | tt, ss_cold, ff_hot | 0, 0, 0 LSB (codes 8, 128, 248 at each) | met |
| order8_corners: codes in order, step ≥ 1 | adc8_three | all three | 120 codes | met |
| code10_typ: 10-bit at 31/32 FS, ≤ 4 LSB | adc10_fs | tt | 0 LSB (code 992) | met |
| ota_dc_gain ≥ 55 dB (worst of VOUT = VCM and 0.25 V) | ota_ac | all three | 84.0, 83.9, 76.8 dB | met |
| ota_phase_margin ≥ 60 deg (48 pF C_int + comparator load) | ota_ac | all three | 80.5, 82.2, 78.4 deg | met |
| ota_noise ≤ 10 uV rms, 1 Hz–10 kHz, **estimated from .noise** | ota_noise | tt | 5.39 uV | met (stretch 6 uV met too) |
| ota_flicker_corner ≤ 488 Hz, **estimated from .noise** | ota_noise | tt | 157 Hz | met |
| offset_sigma ≤ 3 mV (OTA + 1.9 × comparator, untrimmed, 30 fixed seeds) | offset_mc | tt | 1.53 mV | met |
| analog_current ≤ 10 uA (mean VDDA current while converting, transient) | adc8_five | tt | 6.66 uA | met |
| bias_startup_time ≤ 50 us (ramps of 1 us and 1 ms, and EN low → high) | bias_startup | all three | 0.78, 0.80, 0.65 us | met |
| bias_startup_current ≥ 20 nA | bias_startup | all three | 243, 179, 320 nA | met |
| logic_bench, logic_reset: failures 0, unknown outputs 0 (control alone) | logic_tb | none (RTL) | 0, 0 | met |
| model_agreement ≤ 1 LSB | model_vs_tr | — | — | pending: model not built |
| flow_route, flow_setup, flow_hold; logic_power (reported) | logic_flow | — | — | pending: flow not built |
| goal total_current_ua ≤ 12 uA | — | — | analog 6.66 uA; logic power not measured yet | pending: flow not built |

The project's own rows (review findings; `docs/review.md`):

| row (limit) | bench | corners | figure | status |
|---|---|---|---|---|
| switch_ron: each switch over its node range ≤ 100 kΩ (R1) | tg_ron | all three | 10.1, 47.3, 6.2 kΩ (S_in T-switch the worst) | met |
| switch_ron_sweep: S_rst over 0.1–1.7 V ≤ 100 kΩ (R1) | tg_ron | all three | 7.3, 22.5, 5.1 kΩ | met |
| sum_leakage: off switches into SUM ≤ 20 pA (R11) | sum_leak | all three | 0.008, 0.0005, 3.1 pA | met |
| sum_leakage_low_supply: the same at VDDA = 1.7 V (a crossing that once failed) | sum_leak | all three at 1.7 V | 0.009, 0.0005, 3.1 pA | met |
| cmp_delay8: comparator delay at 1.1 mV/us ≤ 0.7 us (budget) | cmp_delay | all three | 0.51, 0.60, 0.45 us | met |
| en_sequence: EN/START sequences, codes ≤ 2 LSB; exactly 2 DONEs (R5, R7) | adc_en | tt | 0 LSB (128, 128); 2 | met |
| over_range_flag, over_range_code: 1.06 FS gives OVR and 255 (R4) | adc8_ovr | tt | 1; 255 | met |

The verdict of that run is **SIGNOFF OPEN**: every failing item stands in `signoff/pending` (the
model, the flow and the goal that needs the flow's logic power). CI (`.ci/run` in a fresh clone with an
empty HOME) took 6 min 51 s on 8 cores on 2026-12-25 (an earlier run, before the block benches
took their bias from the bias block, took 13 min 1 s on a busier machine); its figures are the ones
in the table above.

Currents at tt (schematic): comparator 1.71 uA at balance (`cmp_delay`, figure idd_cmp_ua), bias
0.73 uA from VDDA with its IB_CMP output (`bias_startup`, its `info:` line); the converter draws
6.66 uA while converting (`adc8_five`) and 0.46 nA with EN low (`adc_en`, 3–29 us). The OTA's
4.29 uA (VOUT at VCM) is from the OTA's first-cut operating-point runs outside CI; no bench in the
sign-off prints it.

The noise figures are estimates from `.noise`: ngspice has no periodic noise analysis and its
devices are silent in transient, so the OTA's input noise is taken at one operating point, alone,
as a unity follower, and integrated over 1 Hz–10 kHz by `scripts/noisefit.py` (tested in
`tests/test_noisefit.py`). ngspice drops the thermal noise of res_xhigh_po, so the integrating
resistors' noise is not in any figure here.

![input noise](docs/ota_noise.png)

![a conversion](docs/conversion.png)

## Set-up

The project needs, on the machine: ngspice 45 with d_cosim (Icarus), Icarus Verilog, Yosys, the
SKY130 kit in `$PDK_ROOT`, Python 3 with numpy and pytest, and **`signoff`**, the project's sign-off
tool. Only a `signoff run` whose last line reads **SIGNOFF PASS** is signed off; SIGNOFF OPEN means
that every failure stands on the pending list (`signoff/pending`), which `make test` prints.

    make demo    # one 8-bit conversion on transistors at typical (tt); prints its code
    make test    # unit tests, then 'signoff run' on every configuration in signoff/, then the pending list

`.ci/run` installs what the tests use and calls `make test`.

While designing, one bench at one corner: `signoff sim signoff/invslope.toml BENCH --corner tt`.

## Conversion and fixed delays

RESET 128 cycles, INTEGRATE 2^N, DEINTEGRATE to the comparator's trip (at most 2^N·9/8 + D),
DONE 1; WAKE (128 cycles) follows EN rising. Code = raw count − D, with one fixed delay D per mode,
a design constant never trimmed per part: D8 = 3, D10 = 5 counts (2 for the synchroniser and the
counting convention, plus the comparator delay at the mode's run-down slope and the resistor lag
R·Cd/6, rounded). They were set from the transistor runs at typical (`rtl/invslope_ctrl.sv` names
the runs). OVR: count − D ≥ 2^N or no trip; UNR: a trip seen at a raw count below D. Every offset is
untrimmed.
