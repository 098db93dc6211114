# invslope — datasheet

invslope is a dual-slope integrating ADC for the slow housekeeping inputs of a battery-powered
microcontroller on SKY130 (sky130A). From a 1 MHz clock it converts 8 bits at about 1.5 kS/s or
10 bits at about 430 S/s, selected by a pin, and draws 8.9 uA from 1.8 V with its logic at the
typical corner. The input spans 0 to 0.8 V above a 0.9 V common mode, against a reference 0.8 V
below it.

The integrator's OTA has a large-area lvt PMOS input pair (200/5 um each, in weak inversion) sized so
that the 1/f corner of its input noise, 156 Hz, lies below the 10-bit conversion's noise bandwidth
1/(2·1024 us) = 488 Hz. The pair's flicker noise and offset therefore add little to a code,
although a conversion integrates for hundreds of microseconds.

The IP is the SPICE top `invslope_adc` (`spice/adc.spice`) with the control `invslope_ctrl`
(`rtl/invslope_ctrl.sv`). The OTA and the comparator are drawn, and the bias, the switches, R8/R10 and
C_int are schematic (see "What is not simulated").

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDDA, VSSA | supply | analog | 1.7–1.9 V for the bias, OTA, comparator and switch drivers |
| VDDD, VSSD | supply | digital | 1.7–1.9 V for the control logic |
| VIN | input | analog | VCM + 0 to 0.8 V, drawing up to 80 nA while S_in is closed (INTEGRATE) |
| VCM | input | analog | 0.9 V common mode to the OTA's (+) input only, with no DC load |
| VREFN | input | analog | VCM − 0.8 V = 0.1 V, the reference below VCM, sinking up to 80 nA in DEINTEGRATE |
| CLK | input | digital | 1 MHz |
| RST_N | input | digital | asynchronous assert, release synchronised to CLK |
| EN | input | digital | powers the bias, the OTA and the comparator (low opens every switch but S_rst, with no static current) |
| START | input | digital | starts a conversion (rules below) |
| MODE | input | digital | 0 for 8 bits, 1 for 10 bits, latched with START |
| CODE[9:0] | output | digital | result, right-aligned (CODE[7:0] at 8 bits) |
| DONE | output | digital | one-cycle pulse when CODE, OVR and UNR are new |
| BUSY | output | digital | high from the edge that takes a START to the end of its DONE cycle |
| OVR, UNR | output | digital | over-range and under-range of the last conversion |

## Conversion and timing

A conversion integrates VIN − VCM for 2^N clock cycles through R8 (10.15 MΩ) or R10 (4·R8) onto
C_int (48 pF), then integrates the reference back until the comparator sees VOUT cross SUM. The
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
| 8 bits | 0.54 us at 1.64 mV/us (cmp_delay, extracted) | 0.31 us (model_rsw, schematic) | 2.85 | 3 |
| 10 bits | 0.59 us at 0.41 mV/us (cmp_delay, extracted) | 5.03 us (model_rsw, schematic) | 7.62 | 8 |

They are design constants of the RTL, never trimmed per part, and the conversions check them. S_ref
closes on a falling edge, so the count rounds rather than truncates.

- START is taken only while EN is high. In IDLE it starts RESET at the next edge. One START that
  arrives during WAKE or DONE, or at the edge where EN is seen rising, is held with its MODE and run
  next. A START during RESET, INTEGRATE or DEINTEGRATE is ignored.
- EN low returns the control to IDLE at the next edge, drops a held START and BUSY, and opens S_in
  and S_ref at once. WAKE runs again after EN rises.
- OVR is set when count − D ≥ 2^N, or when no trip comes by 2^N·9/8 + D, and CODE is then 2^N − 1.
  UNR is set when the comparator is past its threshold at a count below D (VIN below VCM), and
  CODE is then 0.
- S_in and S_ref of a mode are never closed together, from any register contents.

EN, START and MODE are sampled on the rising edge of CLK. The flow constrains them to arrive up to
300 ns before that edge, and CODE, DONE, BUSY, OVR and UNR to be valid 300 ns before the next
rising edge (`flow/invslope_ctrl.sdc`). CMP from the comparator and RST_N enter two-flop
synchronisers.

The control's clock passes the kit's latch clock gate. It runs while EN is high, and after EN
falls for the edge that clears the state; with EN low and the control idle no register is
clocked. RST_N also opens the gate until its synchroniser has released.

## Electrical characteristics

Min and max are over the three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, −40 C, resistors
and capacitors high) and ff_hot (ff, 1.9 V, 85 C, resistors and capacitors low). Typical is tt.
Each figure names its run: the bench and its netlist. "Extracted" means the OTA and the comparator
from their layouts (Magic, capacitance only) with the other blocks schematic, and "model" means the
real-number model with its parameters from block runs at that corner on the same netlists. Every
offset is untrimmed. Figures are from the sign-off run of `make test` unless the run says otherwise.

| parameter | min | typ | max | unit | run |
|---|---|---|---|---|---|
| supply VDDA, VDDD | 1.7 | 1.8 | 1.9 | V | corners |
| temperature | −40 | 27 | 85 | C | corners |
| input span VIN − VCM | 0 | | 0.8 | V | |
| code error, 8 bits, 1/32–31/32 FS (five inputs) | | 0 | | LSB | adc8_five, tt, extracted |
| code error, 8 bits, 1/32, 1/2, 31/32 FS | 0 | 0 | 0 | LSB | adc8_three, extracted |
| code error, 10 bits, 31/32 FS | | 0 | | LSB | adc10_fs, tt, extracted |
| code error, 8 bits, five inputs | 0 | 0 | 1 | LSB | model_five, model |
| model against transistors, 8 bits, three inputs | 0 | 0 | 1 | LSB | model_vs_tr, model and extracted |
| INL, 10 bits (terminal, histogram of a ½-LSB ramp, resolution ½ LSB) | | 0 | | LSB | model_ramp, tt, model |
| DNL, 10 bits (same ramp) | | 0 | | LSB | model_ramp, tt, model |
| OTA offset, systematic | 0.047 | 0.047 | 0.099 | mV | offset_mc block run in model_vs_tr, extracted |
| comparator offset, systematic | 0.010 | 0.014 | 0.034 | mV | the same run |
| offset sigma, OTA + 1.9 × comparator, 30 fixed seeds | 1.71 | 1.71 | 1.75 | mV | offset_mc, extracted |
| OTA DC gain, worst of VOUT = VCM and 0.25 V | 74.2 | 84.0 | 84.0 | dB | ota_ac, extracted |
| OTA DC gain at VOUT = 0.1 V | 59.9 | 72.7 | 75.4 | dB | model_ota block run, extracted |
| OTA unity-gain frequency, C_int and comparator as load | 51.8 | 71.2 | 88.8 | kHz | model_ota block run, extracted |
| OTA phase margin, same load | 78.3 | 80.5 | 82.4 | deg | ota_ac, extracted |
| OTA input noise, 1 Hz–10 kHz, **.noise estimate** | 5.39 | 5.39 | 6.48 | uV rms | ota_noise (tt), model_ota (corners), extracted |
| OTA 1/f corner, **.noise estimate** | | 156 | | Hz | ota_noise, tt, extracted |
| converter input noise, **OTA .noise estimate + 4kTR of R over 1/(2·T1)** | | 18.9 | | uV rms | computed, 300 K, nominal R (either mode) |
| comparator delay at 1.1 mV/us | 0.484 | 0.549 | 0.662 | us | cmp_delay, extracted |
| comparator delay at 0.41 mV/us | 0.533 | 0.593 | 0.662 | us | cmp_delay, extracted |
| R8 | 8.63 | 10.15 | 11.68 | MΩ | model_rsw block run, schematic |
| C_int | 42.7 | 48.1 | 53.8 | pF | model_rsw block run, schematic |
| switch on-resistance, worst over its node range | 6.2 | 10.1 | 47.3 | kΩ | tg_ron, schematic |
| leakage into SUM, switches off | 0.0005 | 0.008 | 3.1 | pA | sum_leak, schematic |
| bias start-up time after a supply ramp or EN | 0.64 | 0.75 | 0.75 | us | bias_startup, schematic |
| analog current while converting | | 7.16 | | uA | adc8_five, tt, extracted |
| OTA current | 3.16 | 4.44 | 5.96 | uA | ota_ac, extracted |
| comparator current, with its bias feed | 1.62 | 2.21 | 2.92 | uA | cmp_delay, extracted |
| bias current | 0.54 | 0.73 | 0.96 | uA | bias_startup, schematic |
| sum of the block currents | 5.32 | 7.38 | 9.84 | uA | the three rows above |
| logic power while converting, 1 MHz | | 3.19 | | uW | logic_flow, typical library, routed, VCD of an 8-bit and a 10-bit conversion |
| total current, analog + logic power / 1.8 V | | 8.93 | | uA | adc8_five and logic_flow, tt |
| energy per conversion, 8 bits (672-cycle frame) | | 10.8 | | nJ | the total above × 1.8 V × 672 us |
| energy per conversion, 10 bits (2304-cycle frame) | | 37.0 | | nJ | the total above × 1.8 V × 2304 us |
| supply current with EN low | | 0.47 | | nA | adc_en, tt, extracted |

The block currents are each block's own bench at a balanced operating point. The converter's
7.16 uA at tt is the mean VDDA current over five conversions, which these do not add up to exactly
(7.38 uA). The difference was not traced.

The control after the stock OpenROAD flow (sky130hd, `logic_flow`): no route violation, worst setup
slack 9.41 ns at the slow corner and worst hold slack 0.204 ns at the fast corner, with a 5%
derate. It uses 3,038 um² of cells in an 80 × 80 um core (48%). The drawn OTA is 267 × 208 um and the
comparator 89 × 149 um.

## Curves

![10-bit transfer and INL from the model](model_ramp.png)

The 10-bit transfer and INL of the model at tt (`make ramp`, a ½-LSB ramp). Every inner code took
exactly two samples, so the INL is under the ramp's ½-LSB resolution. Generated by `scripts/plot_ramp.py`.

![OTA input noise](ota_noise.png)

The OTA's input noise density from `.noise` at tt, extracted (`scripts/plot_noise.py`).

![a conversion](conversion.png)

An 8-bit conversion of VIN − VCM = 0.4 V on transistors at tt, OTA and comparator extracted
(`make demo`, `scripts/plot_conversion.py`).

![OTA layout](layout_ota.png) ![comparator layout](layout_cmp.png)

The two drawn blocks (`make layout-png`, `scripts/plot_layout.py`). `make plots` renews every
picture and needs matplotlib (`python3 -m pip install matplotlib`).

## What is not simulated

- res_xhigh_po's temperature coefficient: ngspice drops it, so R8 and R10 keep their room
  temperature value at −40 C and 85 C (about −2.5e-3/K in silicon). The code does not depend on R,
  but the integrator's swing does: 0.27–0.65 V over temperature instead of the simulated 0.42 V.
- res_xhigh_po's body noise: ngspice gives it none, so R8 and R10 appear in no `.noise` figure.
  Their 4kTR is added by formula, as in the table.
- Noise in a conversion: ngspice has no periodic noise analysis and its devices are silent in
  transient. Every noise figure is an estimate from `.noise` at one operating point, and the model adds
  that estimate as a seeded sequence.
- The bias, the switches, R8/R10 and C_int are not drawn. They are simulated from their schematics
  with estimated wire loads.
- The whole converter under mismatch was run at tt only, with 8 seeds (`make mismatch`); the
  offset's sigma was run at every corner with 30 seeds.
- VDDA different from VDDD, a clock that stops in a conversion, supply noise, and the logic's LVS
  (the flow's LVS step fails as installed) were not run.
