# invslope — a dual-slope integrating ADC on SKY130

invslope is a dual-slope integrating ADC IP for the slow housekeeping inputs (battery, thermistor,
bridge sensors) of a battery-powered microcontroller, on SKY130 (sky130A). From a 1 MHz clock it
converts at 8 bits at about 1.5 kS/s or 10 bits at about 430 S/s (MODE pin), drawing at most 12 uA
from 1.8 V with its logic. Input span: 0 to 0.8 V above a 0.9 V common mode, against a reference
0.8 V below it.

The integrator OTA's PMOS input pair is sized for flicker. A conversion integrates for hundreds of
microseconds, so the pair's 1/f noise lands in the code. The pair is lvt PMOS, W/L = 200/5 um
(1000 um² each), in weak inversion at 0.625 uA, and the 1/f corner of the OTA's input noise is
156 Hz on the extracted OTA, below the conversion's noise bandwidth 1/(2·1024 us) = 488 Hz
(`ota_noise`, from `.noise`).

The analog part is hand-written SPICE on the kit's devices (`spice/`), the control is
SystemVerilog (`rtl/`), the benches are plain ngspice decks (`benches/`), the OTA and the
comparator are drawn in Magic Tcl (`layout/`), a real-number model covers the analog part
(`model/`), and the control goes through the stock OpenROAD flow (`flow/`).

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
 CTRL (rtl/invslope_ctrl.sv, clock through the kit's latch clock gate) ◄── CMP_OUT;
      phases ──► kit inverters on VDDA ──► switches; CODE[9:0], DONE, BUSY, OVR, UNR
```

## Results

Every figure is from `signoff run` on the configurations in `signoff/`, as `make test` runs them
(`.ci/run` in a fresh clone with an empty HOME, 2026-12-26). Corners: tt (1.8 V, 27 C), ss_cold (ss,
1.7 V, −40 C, passives high), ff_hot (ff, 1.9 V, 85 C, passives low), in that order. Netlists:
"extracted" is the block's own layout (Magic, capacitance only); "mixed" is a whole converter with
the OTA and the comparator extracted and the bias, switches, R8/R10 and C_int schematic; "model" is
the real-number model with its parameters from block runs at the same corner on the same netlists.
signoff's own table labels every row of the models configuration "met on the schematic", the drawn
blocks' rows too; its notes and the run folder show that the OTA and the comparator are simulated
from their extracted netlists (design notes, Sign-off runs and CI). All three configurations give
**SIGNOFF PASS**: every row is met but the stretch row model_ramp_inl, the goal total_current_ua is
met, the four planted faults (design notes, Planted faults) are caught, and `signoff/pending` holds
no row.

| row (limit) | bench | corners | netlist | figure | status |
|---|---|---|---|---|---|
| **Locked rows** | | | | | |
| code8_typ: 8-bit, five inputs 1/32–31/32 FS, ≤ 2 LSB | adc8_five | tt | mixed | 0 LSB (codes 8, 64, 128, 192, 248) | met |
| code8_corners: 8-bit, three inputs, ≤ 3 LSB | adc8_three | all three | mixed | 0, 1, 0 LSB (8, 128, 248; 8, 129, 249; 8, 128, 248) | met |
| order8_corners: codes in order, step ≥ 1 | adc8_three | all three | mixed | 120, 120, 120 codes | met |
| code10_typ: 10-bit at 31/32 FS, ≤ 4 LSB | adc10_fs | tt | mixed | 0 LSB (code 992) | met |
| ota_dc_gain ≥ 55 dB, worst of VOUT = VCM and 0.25 V | ota_ac | all three | extracted | 84.0, 83.9, 74.2 dB | met |
| ota_phase_margin ≥ 60 deg, C_int and comparator as load | ota_ac | all three | extracted | 80.5, 82.4, 78.3 deg | met |
| ota_noise ≤ 10 uV rms, 1 Hz–10 kHz, **estimated from .noise** | ota_noise | tt | extracted | 5.39 uV | met (stretch 6 uV met too) |
| ota_flicker_corner ≤ 488 Hz, **estimated from .noise** | ota_noise | tt | extracted | 156 Hz | met |
| offset_sigma ≤ 3 mV, OTA + k × comparator, k = R8·C_int/T1 at the corner, 30 seeds | offset_mc | tt | extracted | 1.51 mV (k = 1.90) | met |
| analog_current ≤ 10 uA, mean VDDA current while converting | adc8_five | tt | mixed | 7.16 uA | met |
| bias_startup_time ≤ 50 us (ramps of 1 us and 1 ms, and EN low → high) | bias_startup | all three | schematic | 0.75, 0.75, 0.63 us | met |
| bias_startup_current ≥ 20 nA | bias_startup | all three | schematic | 243, 179, 320 nA | met |
| model_agreement: model against transistors, 8-bit, ≤ 1 LSB | model_vs_tr | all three | model, mixed | 0, 1, 0 (at ss_cold 8, 128, 249 against 8, 129, 249) LSB | met |
| model_ramp_inl (stretch): 10-bit INL ≤ 1 LSB | model_ramp | tt | model | 1.49 LSB: the lowest 10-bit codes read up to 2 low (R10's lag, datasheet) | missed (stretch, printed, gates nothing) |
| logic_bench, logic_reset: failures 0, unknown outputs 0 | logic_tb | none (RTL) | RTL and model | 0, 0 (823 checks) | met |
| flow_route: violations after detailed routing, 0 | logic_flow | none (flow) | routed | 0 | met |
| flow_setup, flow_hold: worst slack ≥ 0, slow and fast, 5% derate | logic_flow | none (flow) | routed, extracted RC | 9.41 ns, 0.198 ns | met |
| logic_power (stretch, 3.6 uW): typical library, VCD of an 8-bit and a 10-bit conversion | logic_flow | none (flow) | routed, extracted RC | 3.18 uW | met |
| goal total_current_ua ≤ 12 uA: analog_current + logic_power / 1.8 V | adc8_five, logic_flow | tt | mixed, routed | 8.93 uA | met |
| **Project rows** (review findings, `doc/design_review.rst`) | | | | | |
| standby_power ≤ 0.2 uW: logic with EN low and the clock running | logic_flow | none (flow) | routed, extracted RC | 0.027 uW (2.746 uW before the clock gate) | met |
| model_code10 ≤ 4 LSB: the model's 10-bit codes at 1/32, 1/2, 31/32 FS | model_five | all three | model | 0, 2, 2 (32, 512, 992; 33, 514, 994; 30, 510, 990) LSB | met |
| code10_low ≤ 4 LSB: 10-bit at 1/32 FS | adc10_low | tt | mixed | 0 LSB (code 32) | met |
| model_code8 ≤ 2 LSB: the model's 8-bit codes at adc8_five's inputs | model_five | all three | model | 0, 1, 0 LSB | met |
| loop_pm_reset ≥ 60 deg, loop_gm_reset ≥ 10 dB: OTA as a follower through S_rst | loop_gain | all three | extracted | 98.3, 98.4, 95.7 deg; 27.2, 27.8, 23.8 dB | met |
| loop_pm_integrate ≥ 60 deg, loop_gm_integrate ≥ 10 dB: C_int as feedback | loop_gain | all three | extracted | 98.9, 99.6, 96.2 deg; 27.1, 27.7, 23.9 dB | met |
| offset_sigma_corners ≤ 3 mV at the extremes | offset_mc | ss_cold, ff_hot | extracted | 2.23, 1.14 mV (k = 2.90, 1.25) | met |
| switch_ron ≤ 100 kΩ, each switch over its node range | tg_ron | all three | schematic | 10.1, 47.3, 6.2 kΩ | met |
| switch_ron_sweep ≤ 100 kΩ, S_rst over 0.1–1.7 V | tg_ron | all three | schematic | 7.3, 22.5, 5.1 kΩ | met |
| sum_leakage ≤ 20 pA, off switches into SUM (also at VDDA = 1.7 V) | sum_leak | all three | schematic | 0.008, 0.0005, 3.1 pA | met |
| cmp_delay8 ≤ 0.7 us at 1.1 mV/us | cmp_delay | all three | extracted | 0.55, 0.66, 0.48 us | met |
| ota_current ≤ 4.5 uA | ota_ac | tt | extracted | 4.44 uA | met |
| en_sequence ≤ 2 LSB, en_sequence_done = 2: EN and START sequences | adc_en | tt | mixed | 0 LSB (128, 128); 2 | met |
| over_range_flag, over_range_code: 1.06 FS gives OVR and 255 | adc8_ovr | tt | mixed | 1; 255 | met |

The drawn blocks' configurations (kind analog) each require zero DRC errors in the kit's KLayout
deck and in Magic's full rules, an LVS match, and their rows on the extracted netlist.

| block | size | DRC | LVS | rows on the extracted netlist |
|---|---|---|---|---|
| OTA (`layout/invslope_ota.tcl`) | 267 × 208 um (55,606 um²) | 0 errors | match (58 devices, 7 ports) | ota_dc_gain, ota_phase_margin, ota_noise, ota_flicker_corner: met |
| comparator (`layout/invslope_cmp.tcl`) | 89 × 149 um (13,145 um²) | 0 errors | match (74 devices, 7 ports) | cmp_delay8: met |

## Set-up

    make            # the co-simulation binary and the layouts (build/layout/*.gds)
    make test       # unit tests, then 'signoff run' on every configuration in signoff/, then the pending list

The project needs, on the machine: ngspice 45 with d_cosim (Icarus), Icarus Verilog, Yosys,
OpenROAD with its flow scripts (`$FLOW_HOME`), Magic, Netgen and KLayout, the SKY130 kit in
`$PDK_ROOT`, Python 3 with numpy and pytest, and **`signoff`**, the project's sign-off tool. Only a
`signoff run` whose last line reads **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every
failure stands on the pending list (`signoff/pending`), which `make test` prints. `.ci/run`
installs what the tests use and calls `make test`.

`make test` runs the drawn blocks' configurations one after another and then the models
configuration, each on as many cores as `nproc` reports. CI (`.ci/run` in a fresh clone with an
empty HOME) gave SIGNOFF PASS in 32 min 28 s on 8 cores and in 73 min 46 s on 2 cores (`taskset -c
0,1`), against CI's limit of 120 minutes.

Other targets:

    make demo       # one 8-bit conversion on transistors at typical (tt); prints its code
    make mismatch   # the converter under mismatch (adc8_three, 8 fixed seeds, tt); recorded in runs/
    make ramp       # the model's 10-bit ramp and its INL at tt; recorded in runs/
    make plots      # renews the datasheet's PNGs in doc/ (matplotlib; runs make ramp and make demo)
    make layout-png # renders the layouts to doc/layout_*.png ($PYTHON_EXE, which has KLayout's module)

While designing, one bench at one corner: `signoff sim signoff/invslope.toml BENCH --corner tt`
(add `--schematic` to simulate the drawn blocks from their schematics). The plot scripts import
matplotlib (`python3 -m pip install matplotlib`), which CI does not need.

## Documents

- [`doc/datasheet.md`](doc/datasheet.md): pins, conversion and timing, the fixed delays, standby,
  the electrical table over the corners, block currents, noise, the model's results, the converter
  under mismatch, plots and layouts, and what is not simulated.
- [`doc/design-notes.md`](doc/design-notes.md): how each block works, every design failure with
  its cause and fix, the derivation of D8 and D10, the model and its trip trace, the flow, the
  planted faults, the crossings, schematic against extracted, and the sign-off runs.
- [`doc/design_review.rst`](doc/design_review.rst): each review finding with its fix and the run
  that covers it.

![a conversion](doc/conversion.png)

An 8-bit conversion on transistors at tt, OTA and comparator extracted (`make demo`).
