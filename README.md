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

Every figure in the "extracted" column is from `signoff run` on the configurations in `signoff/`,
as `make test` runs them (`.ci/run` in a fresh clone with an empty HOME, 8 cores, commit 2048b03,
2026-12-26). Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, −40 C, passives high), ff_hot (ff,
1.9 V, 85 C, passives low), in that order. Netlists: "extracted" is every analog leaf from its own
layout (Magic, capacitance only; R8/R10 with their strips' sidewall added) under the two parents,
which stay schematic with 20 fF estimates between blocks; "model" is the real-number model with its
parameters from block runs at the same corner on the same netlists. The column "before" is the
previous sign-off run (commit 1b2736c), whose converter had only the OTA and the comparator
extracted and the bias, switches, R8/R10 and C_int schematic with estimated wire loads; for the
rows of those four leaves it is their schematic. signoff's own table still labels every row of the
models configuration "met on the schematic": its notes name the kit's standard cells (the switch
drivers and pin buffers) as the cells simulated from SPICE, and the run folder's `netlists/` holds
the six leaves' extracted netlists. All seven configurations give **SIGNOFF PASS**: every row is met
but the stretch row model_ramp_inl, the goal total_current_ua is met, the four planted faults
(design notes, Planted faults) are caught, and `signoff/pending` holds no row.

| row (limit) | bench | corners | before | extracted | status |
|---|---|---|---|---|---|
| **Locked rows** | | | | | |
| code8_typ: 8-bit, five inputs 1/32–31/32 FS, ≤ 2 LSB | adc8_five | tt | 0 LSB | 0 LSB (codes 8, 64, 128, 192, 248) | met |
| code8_corners: 8-bit, three inputs, ≤ 3 LSB | adc8_three | all three | 0, 1, 0 LSB | 0, 1, 0 LSB (8, 128, 248; 8, 129, 249; 8, 128, 248) | met |
| order8_corners: codes in order, step ≥ 1 | adc8_three | all three | 120, 120, 120 | 120, 120, 120 codes | met |
| code10_typ: 10-bit at 31/32 FS, ≤ 4 LSB | adc10_fs | tt | 0 LSB (992) | 1 LSB (code 993) | met |
| ota_dc_gain ≥ 55 dB, worst of VOUT = VCM and 0.25 V | ota_ac | all three | 84.0, 83.9, 74.2 dB | 84.0, 83.9, 74.2 dB | met |
| ota_phase_margin ≥ 60 deg, C_int and comparator as load | ota_ac | all three | 80.5, 82.4, 78.3 deg | 79.7, 81.6, 77.5 deg | met |
| ota_noise ≤ 10 uV rms, 1 Hz–10 kHz, **estimated from .noise** | ota_noise | tt | 5.39 uV | 5.39 uV | met (stretch 6 uV met too) |
| ota_flicker_corner ≤ 488 Hz, **estimated from .noise** | ota_noise | tt | 156 Hz | 156 Hz | met |
| offset_sigma ≤ 3 mV, OTA + k × comparator, k = R8·C_int/T1 at the corner, 30 seeds | offset_mc | tt | 1.51 mV (k = 1.90) | 1.54 mV (k = 1.98) | met |
| analog_current ≤ 10 uA, mean VDDA current while converting | adc8_five | tt | 7.16 uA | 7.16 uA | met |
| bias_startup_time ≤ 50 us (ramps of 1 us and 1 ms, and EN low → high) | bias_startup | all three | 0.75, 0.75, 0.63 us | 0.83, 0.88, 0.72 us | met |
| bias_startup_current ≥ 20 nA | bias_startup | all three | 243, 179, 320 nA | 243, 179, 320 nA | met |
| model_agreement: model against transistors, 8-bit, ≤ 1 LSB | model_vs_tr | all three | 0, 1, 0 LSB | 0, 1, 0 LSB (at ss_cold 8, 128, 249 against 8, 129, 249) | met |
| model_ramp_inl (stretch): 10-bit INL ≤ 1 LSB | model_ramp | tt | 1.49 LSB | 1.86 LSB: the lowest 10-bit codes read low (R10's lag, datasheet) | missed (stretch, printed, gates nothing) |
| logic_bench, logic_reset: failures 0, unknown outputs 0 | logic_tb | none (RTL) | 0, 0 | 0, 0 (823 checks) | met |
| flow_route: violations after detailed routing, 0 | logic_flow | none (flow) | 0 | 0 | met |
| flow_setup, flow_hold: worst slack ≥ 0, slow and fast, 5% derate | logic_flow | none (flow) | 9.41, 0.198 ns | 9.41, 0.198 ns | met |
| logic_power (stretch, 3.6 uW): typical library, VCD of an 8-bit and a 10-bit conversion | logic_flow | none (flow) | 3.18 uW | 3.18 uW | met |
| goal total_current_ua ≤ 12 uA: analog_current + logic_power / 1.8 V | adc8_five, logic_flow | tt | 8.93 uA | 8.93 uA | met |
| **Project rows** (review findings, `doc/design_review.rst`) | | | | | |
| standby_power ≤ 0.2 uW: logic with EN low and the clock running | logic_flow | none (flow) | 0.027 uW | 0.027 uW | met |
| model_code10 ≤ 4 LSB: the model's 10-bit codes at 1/32, 1/2, 31/32 FS | model_five | all three | 0, 2, 2 LSB | 0, 2, 2 LSB (32, 512, 992; 33, 514, 994; 30, 510, 990) | met |
| code10_low ≤ 4 LSB: 10-bit at 1/32 FS | adc10_low | tt | 0 LSB | 0 LSB (code 32) | met |
| model_code8 ≤ 2 LSB: the model's 8-bit codes at adc8_five's inputs | model_five | all three | 0, 1, 0 LSB | 0, 1, 0 LSB | met |
| loop_pm_reset ≥ 60 deg, loop_gm_reset ≥ 10 dB: OTA as a follower through S_rst | loop_gain | all three | 98.3, 98.4, 95.7 deg; 27.2, 27.8, 23.8 dB | 98.2, 98.3, 95.6 deg; 27.1, 30.2, 23.9 dB | met |
| loop_pm_integrate ≥ 60 deg, loop_gm_integrate ≥ 10 dB: C_int as feedback | loop_gain | all three | 98.9, 99.6, 96.2 deg; 27.1, 27.7, 23.9 dB | 98.7, 99.4, 96.0 deg; 27.1, 30.1, 24.0 dB | met |
| offset_sigma_corners ≤ 3 mV at the extremes | offset_mc | ss_cold, ff_hot | 2.23, 1.14 mV (k = 2.90, 1.25) | 2.36, 1.07 mV (k = 3.02, 1.31) | met |
| switch_ron ≤ 100 kΩ, each switch over its node range | tg_ron | all three | 10.1, 47.3, 6.2 kΩ | 10.1, 47.9, 6.2 kΩ | met |
| switch_ron_sweep ≤ 100 kΩ, S_rst over 0.1–1.7 V | tg_ron | all three | 7.3, 22.5, 5.1 kΩ | 7.3, 21.8, 5.2 kΩ | met |
| sum_leakage ≤ 20 pA, off switches into SUM (also at VDDA = 1.7 V) | sum_leak | all three | 0.008, 0.0005, 3.1 pA | 0.009, 0.004, 6.2 pA | met |
| cmp_delay8 ≤ 0.7 us at 1.1 mV/us | cmp_delay | all three | 0.55, 0.66, 0.48 us | 0.55, 0.66, 0.48 us | met |
| ota_current ≤ 4.5 uA | ota_ac | tt | 4.44 uA | 4.44 uA | met |
| en_sequence ≤ 2 LSB, en_sequence_done = 2: EN and START sequences | adc_en | tt | 0 LSB; 2 | 0 LSB (128, 128); 2 | met |
| over_range_flag, over_range_code: 1.06 FS gives OVR and 255 | adc8_ovr | tt | 1; 255 | 1; 255 | met |
| rint_lag10: R10's lag within 2.5–7.5 us (`invslope_rint.toml`) | rint_lag | all three | 5.03, 6.88, 3.46 us | 5.10, 6.96, 3.52 us | met |
| rint_lag10_d10: R10's lag 4.91–5.90 us, where D10 stays 8 | rint_lag | tt | 5.03 us | 5.10 us | met |
| cint_swing ≥ 42.38 pF, C_int's floor for VOUT ≥ 0.25 V at ff, 85 C (`invslope_cint.toml`) | cint_cap | all three | 48.04, 53.91, 42.47 pF | 50.23, 56.10, 44.67 pF (about 2.18 pF of it Magic's, see below) | met |

Each extracted figure against its "before" moves the way the drawn wiring pushes it, or does not
move, but for the few with causes of their own below (design notes, Layout and Benches):

- The bias starts 0.1 us later: the drawn PB and NB carry about 40 and 30 fF against 8 fF each
  estimated.
- Leakage into SUM doubles at ff_hot (3.1 to 6.2 pA, limit 20). The extracted leaf writes each
  32 um PMOS as four 8 um devices with the drawn junctions; which of the two moves the leakage has
  not been split.
- C_int reads 2.2 pF high and the OTA's phase margin falls by 0.8 deg with it. Magic counts the
  metal 4 over each MIM unit's own top plate against its bottom plate, which the top plate shields
  in silicon (42.48 pF at ff_hot without that term, above the 42.38 pF floor). k, and with it the
  offset sigmas, rises by the same 4.5%.
- S_rst's Ron at ss_cold falls from 22.5 to 21.8 kΩ: the retired gate wrote its sizes as
  parameters, the extracted leaf as numbers, and under ngspice's hsa mode the two fall in
  different bins of the kit's nfet at its 0.25 um edge. R8's lag falls by 1.6% (0.310 to 0.305 us)
  because its strips couple into R10's floating line. The 10-bit code at 31/32 FS moves from 992
  to 993 with R10's lag (5.03 to 5.10 us) and the leaf changes.
- The loop's gain margin at ss_cold rises from 27.8 to 30.2 dB: there the phase never crosses
  −180 deg in the loop's band, and the figure is read at the crossing near 3.3 GHz, where the
  leaves' wiring moves it.

The drawn leaves' configurations (kind analog) each require zero DRC errors in the kit's KLayout
deck and in Magic's full rules, an LVS match, and their rows on the extracted netlist. A leaf's
configuration also lists every drawn leaf that its bench instantiates (the OTA's lists the
comparator, the bias and C_int).

| leaf | size | DRC | LVS | rows on the extracted netlist |
|---|---|---|---|---|
| OTA (`layout/invslope_ota.tcl`) | 267 × 208 um (55,606 um²) | 0 errors | match (58 devices, 7 ports) | ota_dc_gain, ota_phase_margin, ota_noise, ota_flicker_corner: met |
| comparator (`layout/invslope_cmp.tcl`) | 89 × 149 um (13,145 um²) | 0 errors | match (74 devices, 7 ports) | cmp_delay8: met |
| bias (`layout/invslope_bias.tcl`) | 57.0 × 40.6 um (2,316 um²) | 0 errors | match (23 devices, 6 ports) | bias_startup_time: met |
| switches (`layout/invslope_sw.tcl`) | 106.4 × 27.9 um (2,964 um²) | 0 errors | match (18 devices, 19 ports) | switch_ron: met |
| R8/R10 (`layout/invslope_rint.tcl`) | 35.9 × 179.6 um (6,453 um²) | 0 errors | match (40 strips and 2 dummies, 4 ports) | rint_lag10, rint_lag10_d10: met |
| C_int (`layout/invslope_cint.tcl`) | 127.4 × 210.7 um (26,852 um²) | 0 errors | match (28 units, 2 ports) | cint_swing: met |

The six leaves sum to 107,336 um², before they are placed together. Magic gives a resistor body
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
empty HOME, commit 2048b03) gave SIGNOFF PASS in 27 min 16 s on 8 cores and in 69 min 18 s on 2 cores
(`taskset -c 0,1`), against CI's limit of 120 minutes.

Other targets:

    make demo       # one 8-bit conversion on transistors at typical (tt); prints its code
    make mismatch   # the converter under mismatch (adc8_three, 8 fixed seeds, tt); recorded in runs/
    make split      # one conversion at tt with VDDA and VDDD apart, both ways round; recorded in runs/
    make ramp       # the model's 10-bit ramp and its INL at tt; recorded in runs/
    make plots      # renews the datasheet's PNGs in doc/ (matplotlib; runs make ramp and make demo)
    make layout-png # renders the layouts to doc/layout_*.png ($PYTHON_EXE, which has KLayout's module)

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
