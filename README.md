# invslope — a dual-slope integrating ADC on SKY130

invslope is a dual-slope integrating ADC IP for the slow housekeeping inputs (battery, thermistor,
bridge sensors) of a battery-powered microcontroller, on SKY130 (sky130A). From a 1 MHz clock it
converts at 8 bits at about 1.5 kS/s or 10 bits at about 430 S/s (MODE pin), drawing at most 12 uA
from 1.8 V with its logic. With the AZ pin high a reading is a zero half and an input half, each
after the same pedestal, and their difference takes the offsets, the comparator's delay and R's lag
out of the code at every corner. Input span: 0 to 0.8 V above a 0.9 V common mode, against a reference
0.8 V below it.

The integrator OTA's PMOS input pair is sized for flicker. A conversion integrates for hundreds of
microseconds, so the pair's 1/f noise lands in the code. The pair is lvt PMOS, W/L = 200/5 um
(1000 um² each), in weak inversion at 0.625 uA, and the 1/f corner of the OTA's input noise is
156 Hz on the extracted OTA, below the conversion's noise bandwidth 1/(2·1024 us) = 488 Hz
(`ota_noise`, from `.noise`).

The analog part is hand-written SPICE on the kit's devices (`spice/`), the control is
SystemVerilog (`rtl/`), the benches are plain ngspice decks (`benches/`), all six analog leaves
(OTA, comparator, bias, switches, R8/R10 and C_int) are drawn in Magic Tcl (`layout/`), a
real-number model covers the analog part (`model/`), and the control goes through the stock
OpenROAD flow (`flow/`).

## Block diagram

```
 VIN   ──[S_in8 ]──┐               ┌──[S_in10 ]── VIN      S_in: T-switch (2 TGs, shunt to VCM),
 VCM   ──[zero  ]──┤               ├──[zero   ]── VCM        the zero switch a copy of its VIN half
 VREFN ──[S_ref8]──┤               ├──[S_ref10]── VREFN
 VDDA  ──[S_ped8]──┴─ N8       N10 ─┴──[S_ped10]── VDDA     S_ped: regular-Vt PMOS
                      │         │
                     R8      R10 = 4·R8          res_xhigh_po w 0.35: 8 and 32 equal 1.27 Mohm units
                      └────┬────┘
                          SUM ───┬──── C_int 55 pF (32 MIM) ───┐
                           │     └──── S_rst ──────────────────┤
                           └──(−)                               │
                 VCM ─────────(+) OTA (lvt PMOS pair 200/5) ── VOUT ──(+) CMP ── buf ──► CMP_OUT
                                                         SUM ────────(−)
 BIAS: beta multiplier + start-up, EN ──► IB_OTA (sink), IB_CMP (source); ENB parks OTA and CMP
 CTRL (rtl/invslope_ctrl.sv, clock through the kit's latch clock gate) ◄── CMP_OUT;
      phases ──► kit inverters on VDDA ──► switches; CODE[9:0], DONE, BUSY, OVR, UNR
```

## Results

Every figure in the "now" column is from `signoff run` on the configurations in `signoff/`, as
`make test` runs them (`.ci/run` in a fresh clone with an empty HOME, 8 cores, commit 54b5ff2,
2026-12-26). Corners: tt (1.8 V, 27 C), ss_cold
(ss, 1.7 V, −40 C, passives high), ff_hot (ff, 1.9 V, 85 C, passives low), in that order. Every
analog leaf is simulated from its own layout (Magic, capacitance only; R8/R10 with their strips'
sidewall added) under the two parents, which stay schematic with 20 fF estimates between blocks;
"model" is the real-number model with its parameters from block runs at the same corner on the
same netlists. The column "before" is the previous sign-off run (commit 0c84b36): no AZ, R at
room temperature in every run but `offset_mc`'s k, C_int of 28 units. signoff's own table labels
every row of the models configuration "met on the schematic": its notes name the kit's standard
cells (the switch drivers and pin buffers) as the cells simulated from SPICE, and the run folder's
`netlists/` holds the six leaves' extracted netlists.

Six configurations give **SIGNOFF PASS**. The resistors' configuration (`invslope_rint.toml`)
gives **SIGNOFF OPEN**: its row `rint_lag10` is missed at ss_cold and stands in `signoff/pending`
(below). In the models configuration every row is met but the stretch row model_ramp_inl, the goal
total_current_ua is met, and the five planted faults (design notes, Planted faults) are caught.

| row (limit) | bench | corners | before | now | status |
|---|---|---|---|---|---|
| **Locked rows** | | | | | |
| code8_typ: 8-bit, five inputs 1/32–31/32 FS, ≤ 2 LSB | adc8_five | tt | 0 LSB | 0 LSB (codes 8, 64, 128, 192, 248) | met |
| code8_corners: 8-bit, three inputs, ≤ 3 LSB | adc8_three | all three | 0, 1, 0 LSB | 1, 1, 0 LSB (8, 128, 249; 8, 129, 249; 8, 128, 248): at tt the 31/32 FS trip lies within 5 ns of the clock edge that counts it (below) | met |
| order8_corners: codes in order, step ≥ 1 | adc8_three | all three | 120, 120, 120 | 120, 120, 120 codes | met |
| code10_typ: 10-bit at 31/32 FS, ≤ 4 LSB | adc10_fs | tt | 1 LSB (993) | 1 LSB (code 993) | met |
| ota_dc_gain ≥ 55 dB, worst of VOUT = VCM and 0.25 V | ota_ac | all three | 84.0, 83.9, 74.2 dB | 84.0, 83.9, 74.2 dB | met |
| ota_phase_margin ≥ 60 deg, C_int and comparator as load | ota_ac | all three | 79.7, 81.6, 77.5 deg | 77.4, 79.4, 75.2 deg (C_int of 32 units) | met |
| ota_noise ≤ 10 uV rms, 1 Hz–10 kHz, **estimated from .noise** | ota_noise | tt | 5.39 uV | 5.39 uV | met (stretch 6 uV met too) |
| ota_flicker_corner ≤ 488 Hz, **estimated from .noise** | ota_noise | tt | 156 Hz | 156 Hz | met |
| offset_sigma ≤ 3 mV, OTA + k × comparator, k = R8·C_int/T1 at the corner, 30 seeds | offset_mc | tt | 1.54 mV (k = 1.98) | 1.94 mV (k = 2.27) | met |
| analog_current ≤ 10 uA, mean VDDA current while converting | adc8_five | tt | 7.16 uA | 7.16 uA | met |
| bias_startup_time ≤ 50 us (ramps of 1 us and 1 ms, and EN low → high) | bias_startup | all three | 0.83, 0.88, 0.72 us | 0.83, 0.88, 0.72 us | met |
| bias_startup_current ≥ 20 nA | bias_startup | all three | 243, 179, 320 nA | 243, 179, 320 nA | met |
| model_agreement: model against transistors, 8-bit, ≤ 1 LSB | model_vs_tr | all three | 0, 1, 0 LSB | 1, 0, 0 LSB (the same trip at tt) | met |
| model_ramp_inl (stretch): 10-bit INL ≤ 1 LSB | model_ramp | tt | 1.86 LSB | 1.51 LSB: the lowest 10-bit codes read low (datasheet) | missed (stretch, printed, gates nothing) |
| logic_bench, logic_reset: failures 0, unknown outputs 0 | logic_tb | none (RTL) | 0, 0 | 0, 0 (AZ cases included) | met |
| flow_route: violations after detailed routing, 0 | logic_flow | none (flow) | 0 | 0 | met |
| flow_setup, flow_hold: worst slack ≥ 0, slow and fast, 5% derate | logic_flow | none (flow) | 9.41, 0.198 ns | 9.39, 0.217 ns | met |
| logic_power (stretch, 3.6 uW): typical library, VCD of an 8-bit and a 10-bit conversion | logic_flow | none (flow) | 3.18 uW | 2.80 uW | met |
| goal total_current_ua ≤ 12 uA: analog_current + logic_power / 1.8 V | adc8_five, logic_flow | tt | 8.93 uA | 8.71 uA | met |
| **Project rows** (review findings, `doc/design_review.rst`) | | | | | |
| code8_az, code10_az: AZ reading at 10.25 and 20.25 LSB, code − input within ±1 LSB | adc8_az, adc10_az | all three | — | −0.25, −0.25, −0.25 LSB (code 10; code 20) | met |
| frac8_az, frac10_az: the halves' trip difference less the input, within ±0.25 count | adc8_az, adc10_az | all three | — | 0.076, 0.034, −0.034; 0.015, −0.047, 0.038 counts | met |
| code10_bottom: 10-bit without AZ at 4.25 LSB, within ±4 LSB | adc10_bottom | tt | — | −0.25 LSB (code 4) | met |
| model_az ≤ 1 LSB: the model's AZ readings at 1/32, 1/2, 31/32 FS, both modes | model_five | all three | — | 0, 1, 0 LSB | met |
| standby_power ≤ 0.2 uW: logic with EN low and the clock running | logic_flow | none (flow) | 0.027 uW | 0.028 uW | met |
| model_code10 ≤ 4 LSB: the model's 10-bit codes at 1/32, 1/2, 31/32 FS | model_five | all three | 0, 2, 2 LSB | 0, 3, 2 LSB (32, 512, 992; 35, 515, 995; 30, 510, 990), with R's coefficient | met |
| code10_low ≤ 4 LSB: 10-bit at 1/32 FS | adc10_low | tt | 0 LSB | 0 LSB (code 32) | met |
| model_code8 ≤ 2 LSB: the model's 8-bit codes at adc8_five's inputs | model_five | all three | 0, 1, 0 LSB | 0, 1, 0 LSB | met |
| loop_pm_reset ≥ 60 deg, loop_gm_reset ≥ 10 dB: OTA as a follower through S_rst | loop_gain | all three | 98.2, 98.3, 95.6 deg; 27.1, 30.2, 23.9 dB | 98.2, 98.3, 95.5 deg; 27.1, 30.6, 23.9 dB | met |
| loop_pm_integrate ≥ 60 deg, loop_gm_integrate ≥ 10 dB: C_int as feedback | loop_gain | all three | 98.7, 99.4, 96.0 deg; 27.1, 30.1, 24.0 dB | 98.7, 99.3, 96.0 deg; 27.1, 30.6, 24.0 dB | met |
| offset_sigma_corners ≤ 3 mV at the extremes | offset_mc | ss_cold, ff_hot | 2.36, 1.07 mV (k = 3.02, 1.31) | 2.93, 1.33 mV (k = 3.43, 1.48) | met |
| switch_ron ≤ 100 kΩ, each switch over its node range (now the zero switch and S_ped too) | tg_ron | all three | 10.1, 47.9, 6.2 kΩ | 10.1, 64.3, 8.6 kΩ (the zero switch at 0.85 V at ss_cold; S_ped at ff_hot) | met |
| switch_ron_sweep ≤ 100 kΩ, S_rst over 0.1–1.7 V | tg_ron | all three | 7.3, 21.8, 5.2 kΩ | 7.3, 21.8, 5.2 kΩ | met |
| sum_leakage ≤ 20 pA, off switches into SUM, S_ped included (also at VDDA = 1.7 V) | sum_leak | all three | 0.009, 0.004, 6.2 pA | 0.006, 0.006, 5.3 pA | met |
| cmp_delay8 ≤ 0.7 us at 1.1 mV/us | cmp_delay | all three | 0.55, 0.66, 0.48 us | 0.55, 0.66, 0.48 us | met |
| ota_current ≤ 4.5 uA | ota_ac | tt | 4.44 uA | 4.44 uA | met |
| en_sequence ≤ 2 LSB, en_sequence_done = 2: EN and START sequences | adc_en | tt | 0 LSB; 2 | 0 LSB (128, 128); 2 | met |
| over_range_flag, over_range_code: 1.06 FS gives OVR and 255 | adc8_ovr | tt | 1; 255 | 1; 255 | met |
| rint_lag10: R10's lag within 2.5–7.5 us (`invslope_rint.toml`) | rint_lag | all three | 5.10, 6.96, 3.52 us | 5.07, **8.48**, 2.94 us, with R's coefficient | **missed at ss_cold** (`signoff/pending`) |
| rint_lag10_d10: R10's lag 4.91–5.90 us, where D10 stays 8 | rint_lag | tt | 5.10 us | 5.07 us | met |
| rint_tc8: R8 within 1% of the kit card's temperature law | rint_tc | all three | — | 0.0002, 0.003, 0.003% (10.104, 13.686, 7.436 MΩ) | met |
| cint_swing ≥ 46.20 pF (was 42.38), C_int's floor for a full-scale 10-bit AZ reading at ff, 85 C, 1.9 V (`invslope_cint.toml`) | cint_cap | all three | 50.23, 56.10, 44.67 pF | 57.41, 64.12, 51.05 pF (32 units; about 2.5 pF of it Magic's plate term, scaled from the 28-unit figure) | met |

The figures that moved did so for these reasons (design notes, Auto-zeroed reading, and
Integrating R and C):

- R's temperature coefficient is now in every netlist: R8 and R10 are 17% high at −40 C and 14%
  low at 85 C. R10's lag follows them, and at ss_cold it leaves the band of `rint_lag10`, which
  was set without the coefficient. Three attempts and the analysis (design notes) show that it
  needs a shield driver and D10 = 7, which are not built. An AZ reading
  takes the lag out of the code, and without AZ the model's 10-bit code at ss_cold reads 3 LSB
  high, within the 4 LSB limit.
- C_int went from 28 to 32 units so that a full-scale AZ reading at ff_hot and 1.9 V keeps VOUT
  at or above 0.25 V (0.314 V in the model). k rises with it, and with it the offset sigmas; the
  sigma at ss_cold is 2.93 mV against 3 mV. The OTA's phase margin falls by about 2 deg with the
  larger load.
- The switch leaf's worst on-resistance is now the zero switch at 0.85 V at ss_cold.
- The logic's power fell from 3.18 to 2.80 uW: CODE, OVR, UNR and the zero's count sit behind a
  clock gate of their own, and CTS no longer adds dummy loads.
- The converter decks run at ngspice's default truncation tolerance (trtol 7, set by `xtrtol`),
  which ngspice otherwise cuts to 1 for the bridges and the control, and take about half the time
  (design notes, Sign-off runs and CI). The AZ fractions moved by up to 0.05 counts; against a
  run at trtol 1 and reltol 1e-4, adc8_az's figure is 0.015 counts off at tt and 0.044 at ff_hot.
  At tt the 8-bit trip at 31/32 FS lies within 5 ns of the clock edge that counts it (249.495
  counts after S_ref before, 249.499 now) and now reads 249, so code8_corners and model_agreement
  read 1 LSB there.

The drawn leaves' configurations (kind analog) each require zero DRC errors in the kit's KLayout
deck and in Magic's full rules, an LVS match, and their rows on the extracted netlist. A leaf's
configuration also lists every drawn leaf that its bench instantiates (the OTA's lists the
comparator, the bias and C_int).

| leaf | size | DRC | LVS | rows on the extracted netlist |
|---|---|---|---|---|
| OTA (`layout/invslope_ota.tcl`) | 267 × 208 um (55,606 um²) | 0 errors | match (58 devices, 7 ports) | ota_dc_gain, ota_phase_margin, ota_noise, ota_flicker_corner: met |
| comparator (`layout/invslope_cmp.tcl`) | 89 × 149 um (13,145 um²) | 0 errors | match (74 devices, 7 ports) | cmp_delay8: met |
| bias (`layout/invslope_bias.tcl`) | 57.0 × 40.6 um (2,316 um²) | 0 errors | match (23 devices, 6 ports) | bias_startup_time: met |
| switches (`layout/invslope_sw.tcl`) | 146.5 × 27.9 um (4,082 um²) | 0 errors | match (24 devices, 29 ports) | switch_ron: met |
| R8/R10 (`layout/invslope_rint.tcl`) | 35.9 × 179.6 um (6,453 um²) | 0 errors | match (40 strips and 2 dummies, 4 ports) | rint_lag10: missed at ss_cold; rint_lag10_d10, rint_tc8: met |
| C_int (`layout/invslope_cint.tcl`) | 127.4 × 240.2 um (30,611 um²) | 0 errors | match (32 units, 2 ports) | cint_swing: met |

The six leaves sum to 112,212 um², before they are placed together. Magic gives a resistor body
no capacitance, so the netlist simulated for R8/R10 is `signoff extract`'s with each strip's
sidewall added by `scripts/rint_netlist.tcl` (`make layout` writes it to
`build/layout/invslope_rint_pex.spice`, which the cell's `extracted` key names).

## Set-up

    make            # the co-simulation binary and the layouts (build/layout/*.gds)
    make test       # unit tests, then 'signoff run' on every configuration in signoff/, then the pending list

The project needs, on the machine: ngspice 45 with d_cosim (Icarus), Icarus Verilog, Yosys,
OpenROAD with its flow scripts (`$FLOW_HOME`), Magic, Netgen and KLayout, the SKY130 kit in
`$PDK_ROOT`, Python 3 with numpy and pytest, and **`signoff`**, the project's sign-off tool. Only a
`signoff run` whose last line reads **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every
failure stands on the pending list (`signoff/pending`), which `make test` prints. `.ci/run`
installs what the tests use and calls `make test`.

`make test` runs the drawn leaves' configurations one after another and then the models
configuration, each on as many cores as `nproc` reports. CI (`.ci/run` in a fresh clone with an
empty HOME) took 32 min 53 s on 8 cores (commit 54b5ff2) and 77 min 13 s on 2 cores under
`taskset -c 0,1` (commit 088212a, which changes only `make mismatch` and this file), with
`make mismatch`, `make split` and `make plots` on the other six cores: SIGNOFF PASS for the models
configuration and five leaves, SIGNOFF OPEN for the resistors. Running the converter decks at
ngspice's default trtol and the charge decks at a 250 ns step limit took the runs' sum from about
14,300 s to 9,300 s (design notes, Sign-off runs and CI). Before the AZ reading (commit 2048b03)
CI took 27 min 16 s on 8 cores and 69 min 18 s on 2.

Other targets:

    make demo       # one 8-bit conversion on transistors at typical (tt); prints its code
    make mismatch   # the converter under mismatch at tt, 8 fixed seeds: adc8_three, and 10 bits at
                    # 4.25 LSB without and with AZ; recorded in runs/
    make split      # one conversion at tt with VDDA and VDDD apart, both ways round; recorded in runs/
    make ramp       # the model's 10-bit ramp and its INL at tt; recorded in runs/
    make plots      # renews the datasheet's PNGs in doc/ (matplotlib; runs make ramp and make demo)
    make layout-png # renders the layouts to doc/layout_*.png ($PYTHON_EXE, which has KLayout's module)

The records in `runs/` (`adc8_mismatch.txt`, `adc10_mismatch.txt`, `adc_split.txt`,
`model_ramp.txt`) and the datasheet's pictures are from commit 088212a's circuit and benches
(2026-12-26). Under mismatch at 10 bits and 4.25 LSB the codes spread from 0 to 6 without AZ, two
of the 8 samples reading 0 with UNR, and from 4 to 5 as AZ readings (datasheet, The converter
under mismatch).

While designing, one bench at one corner: `signoff sim signoff/invslope.toml BENCH --corner tt`
(add `--schematic` to simulate the drawn blocks from their schematics; note that R8 and R10 then
lack their strips' sidewall, which only the drawn resistors' netlist carries). The plot scripts import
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

An 8-bit conversion on transistors at tt, every analog leaf extracted (`make demo`).
