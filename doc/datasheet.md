# invslope — datasheet

invslope is a dual-slope integrating ADC for the slow housekeeping inputs of a battery-powered
microcontroller on SKY130 (sky130A). From a 1 MHz clock it converts 8 bits at about 1.5 kS/s or
10 bits at about 430 S/s, selected by a pin, and draws 8.7 uA from 1.8 V with its logic at the
typical corner while converting, and 16 nA in standby (EN low, clock running). With the AZ pin high
a reading is auto-zeroed: the offsets, the comparator's delay and R's lag leave the code. The input spans
0 to 0.8 V above a 0.9 V common mode, against a reference 0.8 V below it.

The integrator's OTA has a large-area lvt PMOS input pair (200/5 um each, in weak inversion) sized so
that the 1/f corner of its input noise, 156 Hz, lies below the 10-bit conversion's noise bandwidth
1/(2·1024 us) = 488 Hz. The pair's flicker noise and offset therefore add little to a code,
although a conversion integrates for hundreds of microseconds.

The IP is the SPICE top `invslope_adc` (`spice/adc.spice`) with the control `invslope_ctrl`
(`rtl/invslope_ctrl.sv`). All six analog leaves are drawn and simulated from their extracted
layouts; the two parents that wire them, the integrator and the top, stay schematic with
estimated wire loads between blocks (see "What is not simulated").

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDDA, VSSA | supply | analog | 1.7–1.9 V for the bias, OTA, comparator and switch drivers |
| VDDD, VSSD | supply | digital | 1.7–1.9 V for the control logic |
| VIN | input | analog | VCM + 0 to 0.8 V, drawing up to 108 nA at 8 bits (0.8 V over R8's minimum, 7.44 MΩ), a quarter of that at 10 bits, while S_in is closed (INTEGRATE); for its source impedance see the conditions under Electrical characteristics |
| VCM | input | analog | 0.9 V common mode to the OTA's (+) input and, in an AZ zero half, through the zero switch to R; otherwise only switch leakage |
| VREFN | input | analog | VCM − 0.8 V = 0.1 V, the reference below VCM, sinking up to 108 nA at 8 bits (0.8 V over R8's minimum, 7.44 MΩ), a quarter of that at 10 bits, in DEINTEGRATE |
| CLK | input | digital | 1 MHz |
| RST_N | input | digital | asynchronous assert, release synchronised to CLK |
| EN | input | digital | powers the bias, the OTA and the comparator (low opens every switch but S_rst, with no static current) |
| START | input | digital | starts a conversion (rules below) |
| MODE | input | digital | 0 for 8 bits, 1 for 10 bits, latched with START |
| AZ | input | digital | 1 for an auto-zeroed reading (a zero half and an input half), latched with START |
| CODE[9:0] | output | digital | result, right-aligned (CODE[7:0] at 8 bits) |
| DONE | output | digital | one-cycle pulse when CODE, OVR and UNR are new |
| BUSY | output | digital | high from the edge that takes a START to the end of its DONE cycle |
| OVR, UNR | output | digital | over-range and under-range of the last conversion; both high mark an AZ reading whose zero half failed |

## Conversion and timing

A conversion integrates VIN − VCM for 2^N clock cycles through R8 (10.15 MΩ) or R10 (4·R8) onto
C_int (55 pF), then integrates the reference back until the comparator sees VOUT cross SUM. The
number of cycles of the run-down, less a fixed delay D, is the code:

    CODE = 2^N · (VIN − VCM) / (VCM − VREFN),  N = 8 or 10

| phase | cycles | switches closed |
|---|---|---|
| WAKE | 128, once after EN rises | S_rst |
| RESET | 128 | S_rst |
| INTEGRATE | 2^N | S_in of the mode |
| DEINTEGRATE | to the comparator's trip, at most 2^N·9/8 + D | S_ref of the mode |
| DONE | 1 | S_rst |

A frame is at most 672 cycles at 8 bits (1488 S/s at 1 MHz) and 2304 at 10 bits (434 S/s). The
fixed delays are D8 = 3 and D10 = 8 counts. Each is 2 (the synchroniser and the counting
convention) plus the comparator's delay at the mode's run-down slope plus the resistor's
distributed lag, from block figures at tt, rounded:

| mode | comparator delay | R's lag | sum | D |
|---|---|---|---|---|
| 8 bits | 0.54 us at 1.64 mV/us (cmp_delay, extracted) | 0.303 us (rint_lag, extracted with the strips' sidewall) | 2.84 | 3 |
| 10 bits | 0.59 us at 0.41 mV/us (cmp_delay, extracted) | 5.07 us (rint_lag, extracted with the strips' sidewall) | 7.66 | 8 |

They are design constants of the RTL, never trimmed per part, and the conversions check them. With
R's temperature coefficient the same sums are 3.17 and 11.14 at ss_cold and 2.65 and 5.47 at
ff_hot, so without AZ a 10-bit code carries up to about 3 counts of it at the extremes; an AZ
reading does not. S_ref
closes on a falling edge, so the count rounds rather than truncates.

- START is taken only while EN is high. In IDLE it starts RESET at the next edge. One START that
  arrives during WAKE or DONE, or at the edge where EN is seen rising, is held with its MODE and run
  next. A START during RESET, INTEGRATE or DEINTEGRATE is ignored.
- EN low returns the control to IDLE at the next edge, drops a held START and BUSY, and opens S_in
  and S_ref at once. WAKE runs again after EN rises.
- OVR is set when count − D ≥ 2^N, or when no trip comes by 2^N·9/8 + D, and CODE is then 2^N − 1.
  UNR is set when the comparator is past its threshold at a count below D (VIN below VCM), and
  CODE is then 0.
- S_in, S_ref, S_ped and the zero switch are never closed together, in either mode, from any
  register contents, and S_ped never with S_in's R-side half, so VDDA never reaches VIN, VREFN or
  VCM.

### Auto-zeroed reading (AZ = 1)

An AZ reading is two conversions in one frame, with BUSY high over both and one DONE at the end.
Each half runs RESET, a pedestal of P cycles in which the mode's resistor integrates VDDA, then
INTEGRATE and DEINTEGRATE. The zero half integrates VCM through the zero switch, a copy of S_in's
VIN-side half, and the input half integrates VIN. The code is the difference of the two run-down
counts, so the offsets of the OTA and the comparator, the comparator's delay, R's lag and the
fixed part of the S_in edges' charge leave it:

    CODE = N(VIN) − N(VCM)

| phase, each half | cycles | switches closed |
|---|---|---|
| RESET | 128 | S_rst |
| PEDESTAL | P + 1, S_ped closed for P whole cycles between falling edges | S_ped of the mode |
| INTEGRATE | 2^N | zero half: zero switch and S_in's R-side half; input half: S_in |
| DEINTEGRATE | to the trip | S_ref of the mode |

P8 = 9 and P10 = 74 cycles, derived in the design notes. The pedestal makes every run-down last
about P·(VDDA − VCM)/0.8 V counts or more, long enough for R's line to settle and for a negative
net offset of 6σ to be measured. A frame lasts at most about 1,120 cycles at 8 bits and 3,870 at
10 bits (after WAKE).

- Flags: a difference below 0 reads 0 with UNR, and 2^N or more reads 2^N − 1 with OVR. The input
  half times out 2^N·9/8 + D counts after the zero's count, with OVR.
- A zero count below ZMIN (4 at 8 bits, 52 at 10 bits), or a zero half that has not tripped by ZMAX
  (21, 127), sets OVR and UNR together with CODE 0, and DONE follows at once without the input
  half. Neither can occur in a working part at any corner; it marks a reading to be discarded.
- VDDA must hold between the halves: a change of 1 mV moves the 10-bit code by P10/800 = 0.09
  count (0.0918–0.0921 in the model at every corner, `model_five`).
- Quantisation: each count is rounded at S_ref's falling edge, and the difference of two rounded
  counts is within one count of the fractional difference, not half. The residue is stated rather
  than removed.
- EN low in either half ends the reading as it ends a conversion, with no DONE. A START during the
  pair is ignored. MODE and AZ may change between readings.

EN, START, MODE and AZ are sampled on the rising edge of CLK. The flow constrains them to arrive up to
300 ns before that edge, and CODE, DONE, BUSY, OVR and UNR to be valid 300 ns before the next
rising edge (`flow/invslope_ctrl.sdc`). CMP from the comparator and RST_N enter two-flop
synchronisers.

The control's clock passes the kit's latch clock gate. CODE, OVR, UNR and the zero's count sit
behind a second gate that opens only at the end of a run-down. It runs while EN is high, and after EN
falls for the edge that clears the state; with EN low and the control idle no register is
clocked. RST_N also opens the gate until its synchroniser has released.

## Electrical characteristics

Min and max are over the three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, −40 C, resistors
and capacitors high) and ff_hot (ff, 1.9 V, 85 C, resistors and capacitors low). Typical is tt.
Each figure names its run: the bench and its netlist. "Extracted" means every analog leaf from its
layout (Magic, capacitance only; R8/R10 with their strips' sidewall added) under the two schematic
parents, and "model" means the real-number model with its parameters from block runs at that
corner on the same netlists. Every offset is untrimmed. R8 and R10 carry the kit card's
temperature coefficient at each corner. Figures are from the sign-off run of `make test`
(`.ci/run` in a fresh clone with an empty HOME, on 8 cores, commit 54b5ff2, 2026-12-26) unless
the run says otherwise. The converter benches drive VIN, VCM and VREFN through 1 kΩ. A source
impedance Rs on VIN scales the code by R8/(R8 + Rs), 1 LSB at 8 bits near full scale per 29 kΩ at
R8's minimum, and one on VREFN by (R8 + Rs)/R8. At 10 bits R10 stands for R8 in both factors, and
since R10/1024 = R8/256 the step near full scale is the same 29 kΩ per LSB.

| parameter | min | typ | max | unit | run |
|---|---|---|---|---|---|
| supply VDDA, VDDD | 1.7 | 1.8 | 1.9 | V | corners |
| temperature | −40 | 27 | 85 | C | corners |
| input span VIN − VCM | 0 | | 0.8 | V | |
| code error, 8 bits, 1/32–31/32 FS (five inputs) | | 0 | | LSB | adc8_five, tt, extracted |
| code error, 8 bits, 1/32, 1/2, 31/32 FS | 0 | 1 | 1 | LSB | adc8_three, extracted (8, 128, 249 at tt, where the last trip lies within 5 ns of its clock edge; 8, 129, 249 at ss_cold) |
| code error, 10 bits, 31/32 FS | | 1 | | LSB | adc10_fs, tt, extracted (code 993) |
| code error, 10 bits, 1/32 FS | | 0 | | LSB | adc10_low, tt, extracted |
| code error, AZ, 8 bits at 10.25 LSB (code − input) | −0.25 | −0.25 | −0.25 | LSB | adc8_az, extracted (code 10) |
| code error, AZ, 10 bits at 20.25 LSB (code − input) | −0.25 | −0.25 | −0.25 | LSB | adc10_az, extracted (code 20) |
| AZ cancellation in fractional counts, 8 bits | −0.034 | 0.076 | 0.076 | count | adc8_az (frac_counts), extracted |
| AZ cancellation in fractional counts, 10 bits | −0.047 | 0.015 | 0.038 | count | adc10_az (frac_counts), extracted |
| code error, 10 bits without AZ at 4.25 LSB | | −0.25 | | LSB | adc10_bottom, tt, extracted (code 4) |
| code error, 8 bits, five inputs | 0 | 0 | 1 | LSB | model_five, model |
| code error, 10 bits, 1/32, 1/2, 31/32 FS | 0 | 0 | 3 | LSB | model_five, model (35, 515, 995 at ss_cold) |
| code error, AZ, both modes, 1/32, 1/2, 31/32 FS | 0 | 0 | 1 | LSB | model_five, model |
| 10-bit AZ code per mV of VDDA step between the halves | 0.0918 | 0.0918 | 0.0921 | count/mV | model_five, model (P10/800 = 0.0925) |
| VOUT at the end of INTEGRATE, full-scale AZ reading, 10 bits | 0.314 | 0.520 | 0.652 | V | model_five, model (ff_hot, 1.9 V, is the minimum) |
| VOUT at the end of INTEGRATE, full-scale AZ reading, 8 bits | 0.342 | 0.536 | 0.661 | V | model_five, model |
| VOUT at the end of INTEGRATE at 9/8 FS, 10 bits, AZ | 0.247 | 0.476 | 0.623 | V | model_five, model (over range: the reading is OVR) |
| VOUT at the end of INTEGRATE at 9/8 FS, 10 bits, without AZ | 0.295 | 0.505 | 0.639 | V | model_five, model |
| model against transistors, 8 bits, three inputs | 0 | 0 | 0 | LSB | model_vs_tr, model and extracted |
| INL, 10 bits (terminal, histogram of a ½-LSB ramp) | | 1.51 | | LSB | model_ramp, tt, model (stretch 1 LSB missed; the lowest codes) |
| DNL, 10 bits (same ramp) | | 0.50 | | LSB | model_ramp, tt, model (the ramp's ½-LSB resolution) |
| OTA offset, systematic | 0.047 | 0.047 | 0.099 | mV | offset_mc block run in model_vs_tr, extracted |
| comparator offset, systematic | 0.013 | 0.013 | 0.033 | mV | the same run |
| k = R8·C_int/T1 | 1.48 | 2.27 | 3.43 | | offset_mc (k_rc_t1), extracted R and C (C_int with Magic's plate term, What is not simulated) |
| offset sigma without AZ, OTA + k × comparator, 30 fixed seeds | 1.33 | 1.94 | 2.93 | mV | offset_mc, extracted |
| OTA DC gain, worst of VOUT = VCM and 0.25 V | 74.2 | 84.0 | 84.0 | dB | ota_ac, extracted |
| OTA DC gain at VOUT = 0.1 V | 59.9 | 72.7 | 75.4 | dB | model_ota block run, extracted |
| OTA unity-gain frequency, C_int and comparator as load | 51.0 | 69.9 | 87.2 | kHz | model_ota block run, extracted |
| OTA phase margin, same load | 75.2 | 77.4 | 79.4 | deg | ota_ac, extracted |
| integrator loop in RESET: phase margin / gain margin | 95.5 / 23.9 | 98.2 / 27.1 | 98.3 / 30.6 | deg / dB | loop_gain, extracted |
| integrator loop in INTEGRATE (worst of VOUT = VCM and 0.25 V): phase margin / gain margin | 96.0 / 24.0 | 98.7 / 27.1 | 99.3 / 30.6 | deg / dB | loop_gain, extracted |
| integrator loop unity-gain frequency, RESET | 53.9 | 75.0 | 93.3 | kHz | loop_gain, extracted |
| OTA input noise, 1 Hz–10 kHz, **.noise estimate** | 5.39 | 5.39 | 6.48 | uV rms | ota_noise (tt), model_ota (corners), extracted |
| OTA 1/f corner, **.noise estimate** | | 156 | | Hz | ota_noise, tt, extracted |
| converter input noise, **OTA .noise estimate + 4kTR of R over 1/(2·T1)** | | 18.9 | | uV rms | computed, 300 K, nominal R (either mode) |
| comparator delay at 1.64 mV/us (8-bit run-down slope at tt) | 0.461 | 0.541 | 0.681 | us | cmp_delay, extracted |
| comparator delay at 1.1 mV/us | 0.475 | 0.551 | 0.660 | us | cmp_delay, extracted |
| comparator delay at 0.41 mV/us | 0.530 | 0.591 | 0.661 | us | cmp_delay, extracted |
| R8, with R's temperature coefficient | 7.44 | 10.10 | 13.69 | MΩ | rint_lag, extracted (the card's law within 0.003%, rint_tc) |
| R8 lag R·Cd/6 | 0.174 | 0.303 | 0.510 | us | rint_lag, extracted with the strips' sidewall |
| R10 lag R·Cd/6 | 2.94 | 5.07 | 8.48 | us | rint_lag, extracted with the strips' sidewall (row rint_lag10's 7.5 us missed at ss_cold) |
| C_int | 51.0 | 57.4 | 64.1 | pF | cint_cap, extracted, with Magic's plate term (about 2.5 pF, scaled from the 28-unit figure) |
| charge onto C_int at the end of INTEGRATE, 8 bits, VIN = 0.925–1.675 V | | −28.4 to −54.6 | | fC | model_qsw block run, tt, extracted |
| the same at the end of a zero half, 8 / 10 bits | | −23.8 / −5.8 | | fC | model_qsz block run, tt, extracted |
| switch on-resistance, worst over its node range | 8.6 | 10.1 | 64.3 | kΩ | tg_ron, extracted (the zero switch at 0.85 V at ss_cold) |
| pedestal gate on-resistance at VDDA | 8.6 | 9.6 | 10.8 | kΩ | tg_ron, extracted |
| leakage into SUM, switches off, pedestal gates included | 0.006 | 0.006 | 5.3 | pA | sum_leak, extracted |
| bias start-up time after a supply ramp or EN | 0.72 | 0.83 | 0.88 | us | bias_startup, extracted |
| analog current while converting | | 7.16 | | uA | adc8_five, tt, extracted |
| OTA current | 3.16 | 4.44 | 5.96 | uA | ota_ac, extracted |
| comparator current, its own supply | 1.44 | 1.97 | 2.60 | uA | cmp_delay, extracted |
| bias current, with the IB_CMP feed it sources | 0.54 | 0.73 | 0.96 | uA | bias_startup, extracted |
| sum of the block currents | 5.13 | 7.14 | 9.53 | uA | the three rows above |
| logic power while converting, 1 MHz | | 2.80 | | uW | logic_flow, typical library, routed, VCD of an 8-bit and a 10-bit conversion |
| total current, analog + logic power / 1.8 V | | 8.71 | | uA | adc8_five and logic_flow, tt |
| energy per conversion, 8 bits (672-cycle frame) | | 10.5 | | nJ | the total above × 1.8 V × 672 us |
| energy per conversion, 10 bits (2304-cycle frame) | | 36.1 | | nJ | the total above × 1.8 V × 2304 us |
| energy per AZ reading, 8 bits (longest frame, 1122 cycles) | | 17.6 | | nJ | the total above × 1.8 V × 1122 us |
| energy per AZ reading, 10 bits (longest frame, 3869 cycles) | | 60.7 | | nJ | the total above × 1.8 V × 3869 us |
| energy of one reading from standby, 8 bits (WAKE + one frame, 800 cycles) | | 12.5 | | nJ | the total above × 1.8 V × 800 us |
| energy of one reading from standby, 10 bits (WAKE + one frame, 2432 cycles) | | 38.1 | | nJ | the total above × 1.8 V × 2432 us |
| VDDA current with EN low | | 0.79 | | nA | adc_en, tt, extracted |
| logic power with EN low, clock running | | 0.028 | | uW | logic_flow, typical library, routed, 1000 cycles |
| standby current, VDDA + logic power / 1.8 V, clock running | | 16.4 | | nA | the two rows above |

Each block current is its own bench at a balanced operating point. The bias's figure holds the
current it sources into the comparator's IB, and the comparator's is its own supply, so the feed
is counted once. Their sum at tt, 7.14 uA, is within 0.02 uA of the converter's 7.16 uA (the mean
VDDA current over five conversions, which also holds the switch drivers and the charge of each
switch edge).

The two energies from standby take the converting current for WAKE too, which overstates WAKE a
little (the switches are idle in it). Before the clock gate, the logic drew 2.746 uW with EN low
and the clock running, so the standby current was about 1.53 uA (the same flow step on the
ungated control); with the gate it is 0.027 uW, almost all of it the gate cell's own clock pin.

The control after the stock OpenROAD flow (sky130hd, `logic_flow`): no route violation, worst setup
slack 9.39 ns at the slow corner and worst hold slack 0.217 ns at the fast corner, with a 5%
derate. It uses about 4,480 um² of cells in an 80 × 80 um core (71%), the AZ registers included.
The six drawn analog leaves sum to 112,212 um² (Curves, below).

## The real-number model

`model/invslope_model.sv` is the integrator and the comparator in real-number SystemVerilog,
converting with the unchanged control RTL. `scripts/model_bench.py` runs five block decks at the
sign-off's corner (`model_ota`, `model_rsw`, `offset_mc` without a seed, `cmp_delay`, `model_qsw`),
turns their figures into the model's parameters and converts (design notes, Real-number model).

| bench | what it converts | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model_vs_tr | adc8_three's inputs: model codes; transistor codes (extracted); worst difference | 8, 128, 248; 8, 128, 249; 1 LSB | 8, 129, 249; 8, 129, 249; 0 LSB | 8, 128, 248; 8, 128, 248; 0 LSB |
| model_vs_tr | trip time, model minus transistors, at codes 8, 128, 248 | −0.11, −0.05, −0.21 counts | −0.02, −0.21, −0.20 counts | −0.07, −0.07, −0.15 counts |
| model_five | adc8_five's five inputs, 8 bits: codes; worst error | 8, 64, 128, 192, 248; 0 LSB | 8, 64, 128, 193, 249; 1 LSB | 8, 64, 128, 192, 248; 0 LSB |
| model_five | 1/32, 1/2, 31/32 FS, 10 bits: codes; worst error | 32, 512, 992; 0 LSB | 35, 515, 995; 3 LSB | 30, 510, 990; 2 LSB |
| model_five | AZ readings at 1/32, 1/2, 31/32 FS, 8 bits then 10 bits: codes; worst error | 8, 128, 248; 32, 512, 992; 0 LSB | 8, 129, 249; 32, 512, 992; 1 LSB | 8, 128, 248; 32, 512, 992; 0 LSB |
| model_five | the same readings: input half's trip less the zero half's, less the input | 0.06, 0.19, 0.22; 0.03, 0.24, 0.24 counts | 0.02, 0.32, 0.42; 0.00, 0.30, 0.33 counts | 0.06, 0.06, 0.05; 0.03, 0.08, −0.03 counts |
| model_ramp | a 10-bit ramp in ½-LSB steps: INL, DNL (histogram, terminal) | 1.51, 0.50 LSB (stretch 1 LSB missed) | — | — |

`make ramp` runs `model_ramp` at tt and records its output, with the parameters it used, in
`runs/model_ramp.txt`, failures too.

## AZ readings

On transistors, every leaf extracted, an AZ reading near the bottom of the range at every corner
(`adc8_az`, `adc10_az`), beside the 10-bit conversion without AZ at the bottom (`adc10_bottom`).
`frac_counts` is the input half's trip time after its S_ref edge less the zero half's, less the
input, in counts: the cancellation before the counts are rounded.

| bench | input | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| adc8_az: code; frac_counts | 10.25 LSB, 8 bits | 10; 0.076 | 10; 0.034 | 10; −0.034 |
| adc8_az: trips after S_ref, zero and input half | | 11.73, 22.06 counts | 10.66, 20.94 counts | 12.70, 22.92 counts |
| adc10_az: code; frac_counts | 20.25 LSB, 10 bits | 20; 0.015 | 20; −0.047 | 20; 0.038 |
| adc10_az: trips after S_ref, zero and input half | | 89.84, 110.11 counts | 83.74, 103.94 counts | 96.64, 116.93 counts |
| adc10_bottom: code (no AZ) | 4.25 LSB, 10 bits | 4 | — | — |

The zero half's trip moves with VDDA through the pedestal (1.7, 1.8 and 1.9 V at the three
corners) and with the offsets and R's lag at the corner, and the difference does not. The rows
`code8_az` and `code10_az` hold the code within 1 LSB of the input, and `frac8_az` and `frac10_az`
the fraction within 0.25 count (`signoff run`, `make test`). Up to about 0.05 count of
`frac_counts` is the simulator's own: against a run at trtol 1 and reltol 1e-4, adc8_az's figure
is 0.015 count off at tt and 0.044 at ff_hot (design notes, Sign-off runs and CI).

The model converts AZ readings at 1/32, 1/2 and 31/32 FS in both modes at every corner
(`model_five`, row `model_az`, 1 LSB), and gives the code's change for a VDDA step between the halves
at 10 bits and VOUT's lowest point (see Electrical characteristics).

## Noise

The noise figures are estimates from `.noise`. ngspice has no periodic noise analysis and its
devices are silent in transient, so the OTA's input noise is taken at one operating point, alone,
as a unity follower, and integrated over 1 Hz–10 kHz by `scripts/noisefit.py` (tested in
`tests/test_noisefit.py`). ngspice gives res_xhigh_po's body no thermal noise, so R8 and R10 are in
no `.noise` figure. The converter's input noise is the OTA's estimate plus the resistor's 4kTR over
the conversion's noise bandwidth 1/(2·T1), sqrt(4kTR/(2·T1)) at 300 K with the nominal R, added as
an rms sum:

| mode | R | T1 | 1/(2·T1) | 4kTR term | OTA (`ota_noise`, tt, extracted, 1 Hz–10 kHz) | total, rms sum | in LSB |
|---|---|---|---|---|---|---|---|
| 8-bit | R8 = 10.15 MΩ | 256 us | 1953 Hz | 18.1 uV | 5.39 uV | 18.9 uV | 0.006 |
| 10-bit | R10 = 40.6 MΩ | 1024 us | 488 Hz | 18.1 uV | 5.39 uV | 18.9 uV | 0.024 |

The OTA's term is its 1 Hz–10 kHz figure, wider than either conversion band, so the totals are upper
bounds for that part. The resistor term does not depend on the mode, because R·1/(2·T1) is the same.

## The converter under mismatch

`make mismatch` runs the whole converter at tt with 8 fixed-seed mismatch samples, every leaf
extracted, and records each run in `runs/`, failures too. It is too long for the sign-off run.
Both records below are from commit 088212a's circuit and benches (2026-12-26).

`adc8_three` (`runs/adc8_mismatch.txt`):

| sample | codes (ideal 8, 128, 248) | in order, within 3 LSB | VOUT − VCM in RESET (mV) |
|---|---|---|---|
| nominal | 8, 128, 249 | yes | 0.05 |
| 1 | 7, 127, 247 | yes | 0.50 |
| 2 | 7, 127, 247 | yes | 0.52 |
| 3 | 8, 128, 249 | yes | −0.16 |
| 4 | 9, 129, 249 | yes | 0.13 |
| 5 | 9, 129, 249 | yes | −0.15 |
| 6 | 8, 129, 249 | yes | 0.04 |
| 7 | 8, 128, 248 | yes | −0.57 |
| 8 | 9, 129, 249 | yes | 0.43 |

Every sample ran; the worst error is 1 LSB. The samples are not the earlier record's (commit
2048b03): a sample is drawn over the netlist's instances, which the zero switches and pedestal
gates changed.

10 bits at 4.25 LSB (1/256 FS and a quarter LSB), without AZ (`adc10_bottom`) and as an AZ reading
(`adc10_bottom_az`), the same 8 seeds (`runs/adc10_mismatch.txt`). The fraction is the input half's
trip less the zero half's, less 4.25 counts:

| sample | code, no AZ | code, AZ | AZ: trips after S_ref, zero and input half | AZ: fraction |
|---|---|---|---|---|
| nominal | 4 | — | — | — |
| 1 | 0, UNR | 4 | 84.905, 89.201 counts | 0.046 |
| 2 | 0, UNR | 4 | 86.204, 90.439 counts | −0.015 |
| 3 | 4 | 4 | 89.957, 94.245 counts | 0.038 |
| 4 | 6 | 4 | 92.120, 96.302 counts | −0.068 |
| 5 | 6 | 4 | 91.794, 96.026 counts | −0.018 |
| 6 | 5 | 4 | 90.618, 94.911 counts | 0.043 |
| 7 | 2 | 4 | 88.648, 92.938 counts | 0.040 |
| 8 | 6 | 5 | 91.297, 95.570 counts | 0.023 |

Without AZ the codes spread from 0 to 6 (code − input from −4.25 to 1.75 LSB, sigma 2.62 LSB), and
two samples read 0 with UNR, their net offset more negative than the 4.25 LSB input: outside the
specification's 4 LSB. As AZ readings the same samples read 4 or 5 (−0.25 to 0.75 LSB, sigma
0.35 LSB), and the fractions lie within 0.07 count. Sample 8 reads 5 with a fraction of 0.023: its two trips fall on either
side of a counting edge, the one-count residue of two rounded counts (Conversion and timing,
Auto-zeroed reading). The zero half's trip moves by 7.2 counts over the samples: the offset that
the AZ reading takes out.

## Curves

![10-bit transfer and INL from the model](model_ramp.png)

The 10-bit transfer and INL of the model at tt (`make ramp`, a ½-LSB ramp, `runs/model_ramp.txt`).
The INL (terminal line) is 1.51 LSB, in CI's run and in the picture (`make plots` at commit
088212a), and the stretch row's 1 LSB is missed: the lowest codes (0 to about 5) read up to 2
codes low, because R10's first-order lag in the model has not yet reached its full delay there (see What is not simulated), and the terminal line through that end
tilts the rest. Above code 10 the codes lie within ½ LSB of ideal, the ramp's resolution. Generated by `scripts/plot_ramp.py`.

![OTA input noise](ota_noise.png)

The OTA's input noise density from `.noise` at tt, extracted (`scripts/plot_noise.py`).

![a conversion](conversion.png)

An 8-bit conversion of VIN − VCM = 0.4 V on transistors at tt, every analog leaf extracted
(`make demo` under `make plots` at commit 088212a, `scripts/plot_conversion.py`).

![OTA layout](layout_ota.png) ![comparator layout](layout_cmp.png)

![bias layout](layout_bias.png) ![switch leaf layout](layout_sw.png)

![integrating resistors layout](layout_rint.png) ![C_int layout](layout_cint.png)

The six drawn leaves (`make layout-png`, `scripts/plot_layout.py`). Each leaf's own configuration
(`signoff/invslope_LEAF.toml`, kind analog, in `make test`) gave zero DRC errors in the kit's
KLayout deck and in Magic's full rules, an LVS match, and its row on the extracted netlist:

| leaf | size | area | LVS | row (limit): tt, ss_cold, ff_hot |
|---|---|---|---|---|
| OTA | 267 × 208 um | 55,606 um² | 58 devices, 7 ports | ota_phase_margin (60 deg): 77.4, 79.4, 75.2 deg, and the gain and noise rows |
| comparator | 89 × 149 um | 13,145 um² | 74 devices, 7 ports | cmp_delay8 (0.7 us): 0.55, 0.66, 0.48 us |
| bias | 57.0 × 40.6 um | 2,316 um² | 23 devices, 6 ports | bias_startup_time (50 us): 0.83, 0.88, 0.72 us |
| switches | 146.5 × 27.9 um | 4,082 um² | 24 devices, 29 ports | switch_ron (100 kΩ): 10.1, 64.3, 8.6 kΩ |
| R8/R10 | 35.9 × 179.6 um | 6,453 um² | 40 strips, 4 ports | rint_lag10 (2.5–7.5 us): 5.07, 8.48, 2.94 us, missed at ss_cold (design notes); rint_tc8 (1%): met |
| C_int | 127.4 × 240.2 um | 30,611 um² | 32 units, 2 ports | cint_swing (46.20 pF): 57.41, 64.12, 51.05 pF (Magic's plate term included) |

The leaves sum to 112,212 um²; they are not yet placed together. `make plots` renews every
picture and needs matplotlib (`python3 -m pip install matplotlib`).

## What is not simulated

- res_xhigh_po's temperature coefficient is applied by scaling each strip's length by the kit
  card's factor at the corner's temperature (ngspice drops the card's coefficients). The kit's body
  capacitance scales with the length too, so R10's lag is about 3.9% high at ss_cold and 3.1% low
  at ff_hot.
- The leakage of an off zero switch into VCM, and so the load it puts on VIN and VCM while the
  input half integrates 1.7 V, was not measured; it does not reach SUM.
- R's distributed lag in the model is first order. It has the line's delay R·Cd/6 once settled,
  but delivers charge sooner in the first few lags, so at the lowest 10-bit codes (below about 5)
  the model reads up to 2 codes lower than the fixed delay implies; a uniform RC line would read
  about half of that low. The strips' sidewall capacitance is added to the drawn resistors'
  extracted netlist by the kit's own formula, since Magic gives a resistor body none.
- res_xhigh_po's body noise: ngspice gives it none, so R8 and R10 appear in no `.noise` figure.
  Their 4kTR is added by formula, as in the table.
- Noise in a conversion: ngspice has no periodic noise analysis and its devices are silent in
  transient. Every noise figure is an estimate from `.noise` at one operating point, and the model adds
  that estimate as a seeded sequence.
- The wires between the leaves: the parents (`spice/integrator.spice`, `spice/adc.spice`) are
  not drawn, and each net between blocks carries an estimated 20 fF. The leaves are not yet placed
  together; their summed area is 112,212 um².
- Magic's extraction counts the metal 4 over each MIM unit's own top plate against its bottom
  plate, which the top plate shields in silicon: C_int is simulated about 4.5% high (2.18 pF at 28
  units, measured; about 2.5 pF at 32 by the same ratio) and the OTA's Cc about 1.1 pF high. A
  dual-slope code does not depend on C_int; the swing and k do. Without the term, 32 units give
  about 48.5 pF at ff_hot by the 28-unit schematic figure scaled, above `cint_swing`'s 46.20 pF.
- The whole converter under mismatch was run at tt only, with 8 seeds (`make mismatch`); the
  offset's sigma was run at every corner with 30 seeds.
- A clock that stops in a conversion, supply noise, and the logic's LVS (the flow's LVS step fails
  as installed) were not run. VDDA apart from VDDD was run once each way at tt (`make split`: VDDA
  1.7 V with VDDD 1.9 V, and 1.9 V with 1.7 V; code 128 at 1/2 FS both times).
