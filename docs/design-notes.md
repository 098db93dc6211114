# invslope — design notes

Each design failure met while building the converter, with its cause and fix, and each attempt at a
missed limit (what changed, the figure, the run). Figures name the run that made them; all are
schematic netlists (estimated wire loads, junction areas) unless they say otherwise.

## Bias (spice/bias.spice)

- **False current in the start-up bench.** The default trapezoidal integration rang on the bench's
  10 ohm / 1 nF supply node at 0.2 us steps and showed ±0.12 uA that was not there in the EN-low
  window. Fix: `option method=gear` in benches/bias_startup.sp; EN-low current now reads 20 pA.
- **A figure printed as `-0`.** Clamping with `x*(x gt 0)` printed a negative zero, which a lone
  maximum judges as negative. Fix: clamp with `(x+|x|)/2`.
- The core current moves with corner as a beta multiplier's does: 179 nA (ss_cold), 243 nA (tt),
  320 nA (ff_hot) at the outputs; bias plus its outputs 0.99 uA at tt against 0.6 uA of budget plus
  0.5 uA of outputs. Start-up within 1 us at every corner and both ramps
  (`signoff sim signoff/invslope.toml bias_startup --corner X`, schematic).

## OTA, R and C_int (spice/ota.spice, rint.spice, cint.spice)

- **Mirror ratios set by width came out short** (tail 1.10 instead of 1.25 uA, stage 2 2.70
  instead of 3.0 uA). Cause: the kit's threshold voltage depends on W. Fix: one unit W/L = 4/4,
  ratios by count of separate instances.
- **1.4 mV systematic offset.** Cause: the first-stage output sat at M6's Vgs (0.52 V) while the
  mirror diode sat at 0.82 V, with a first-stage gain of only about 200. Fix: a level-shift resistor
  Rlev in M1's drain; under 0.6 mV at every corner.
- **Phase margin 59.7 deg at ff_hot** with Rz = 29 kohm. Fix: Rz = 62 kohm; 71.6 deg (both with the bench's fixed
  0.25 uA feed; 78.4 deg with the bias block's own current, see Benches).
- **OTA current 4.55 uA with 12 stage-2 units**, over its 4.5 uA budget (channel-length
  modulation). Fix: 11 units, 4.29 uA at tt.
- **Noise deck: "no data saved for Noise analysis".** Cause: the `save` list of the operating-point
  check also blocked the noise vectors. Fix: `delete all` before `noise`.
- **R10's distributed capacitance is about 0.25 pF against its 0.2 pF budget** (0.16 pF from the
  kit model's poly-to-substrate capacitance, 0.07 pF from the estimated wire loads), so the lag
  R10·Cd/6 is 1.67 us at tt, not 1.4 us. It is a fixed delay removed in logic (D10), so no
  specification limit moves; the budget line is noted as exceeded.
- **ngspice drops the thermal noise of res_xhigh_po's body** (a voltage-dependent behavioural
  resistor): a 1.27 Mohm unit shows 1.9 nV/rtHz against an expected 145. res_high_po is right
  (32.0 against 32.06 nV/rtHz). The OTA's noise figure is not affected (Rlev's noise reaches the
  output only through M1's drain conductance), but any converter-level noise estimate from .noise
  leaves out R8/R10.

- **ngspice drops res_xhigh_po's temperature coefficient** (about −2.5e-3/K in the kit's data), so
  no corner run here moves R8/R10 with temperature; the corners move them only by the kit's
  res high/low. The swing budget (0.27–0.65 V with the coefficient, VOUT ≥ 0.25 V) was sized by
  hand for it, and ota_ac judges the gain at 0.25 V for that reason; a simulation that carries the
  coefficient is not run here.

## Control and co-simulation (rtl/invslope_ctrl.sv, spice/adc.spice)

- **Over-range tested on the raw count.** Written from the plan's words, OVR compared the raw count
  (code plus the fixed delay D) with 2^N, so an input at code 254 read OVR with CODE 255, and at 10
  bits codes from about 1020 up were lost. Fix: OVR and the clamp test count - D; the no-trip
  time-out is 2^N·9/8 + D. The logic bench converts codes 2^N-2, 2^N-1 and 2^N in both modes.
- **START at the same edge as EN rising.** Either WAKE was skipped (START taken at once) or the START
  was lost (not "in WAKE"). Fix: WAKE always follows EN rising; a START seen at that edge is held with
  its MODE and run after WAKE. Logic bench case and the transistor deck adc_en.
- **"Error: time reversal in Icarus Shim VPI".** ngspice steps back after a rejected time point;
  with a 1 ps Verilog precision the shim reports any step back longer than one tick, and signoff
  rightly voids a run with an error in it. Fix: the co-simulation wrapper runs at a 10 ns tick
  (tb/invslope_cosim.sv), far below the 1 us clock; phase edges move by at most 10 ns (0.01 count).
- **Yosys's slang front end has no `$onehot`.** Fix: the legal-state test written out as a loop.

## Comparator and switches (spice/cmp.spice, tg.spice)

First cut (two-stage, PMOS mirror, long-L inverter):
- **1.9 us slow.** The high-gain first-stage node carried a 130 fF second-stage gate and had to
  recover from the rail on gm·slope·t. Fix: first-stage gain limited by a resistor between the
  mirror nodes; small second-stage gates.
- **Regular PMOS mirror 1/8 left the pair's drains at 0.58 V, in triode** (Vsg ≈ 1.2 V). Fix: size
  the mirror for Vsg and check at ss_cold.
- **Stage-2 PMOS at a shorter L than the mirror gave mV of systematic offset and early trips at
  ff_hot** (short-channel Vth differs with L). Fix: a replica branch.
- **Inverter threshold and balance level crossed over temperature** (early trips at ff_hot). Fix:
  a third stage referenced to the replica; inverter threshold below the balance level everywhere.
- **lvt pair and mirror gave sigma 2.5–3.5 mV** (lvt mismatch 5.5 and 10.9 mV·um). Fix: regular-Vt
  pair 8/6, mirror 4/16.
- **Parked current 0.46 uA (tt), 1.1 uA (ff_hot)**: a PMOS-diode-plus-NMOS-diode path conducted
  with IB at zero. Fix: ENB switches off the small diodes' supply.
- **The S_in lvt PMOS leaked 2.3 nA/um at L = 0.35** (VIN 1.7 V, VDDA 1.9 V: its gate only 0.2 V
  above its source). Fix: L = 4 (0.8 pA/um), W = 16 for Ron; regular NMOS. sum_leak at ff_hot:
  8.1 pA against 20.
- Tool traps: a subcircuit parameter named `ln` is ngspice's log function; `signoff sim` on a row
  with samples uses every core unless given `-j`; a `meas` prints `name = value`, which signoff
  reads as a figure, so the block benches compute their figures with vector operations (the
  full-ADC decks' measures, such as code1, are printed and shown by signoff, but no row reads them).

### Comparator delay (row cmp_delay8, 0.7 us at 1.1 mV/us, every corner)

The first cut missed the architecture's delay budget: 0.83 us (tt), 1.03 us (ss_cold), 0.68 us
(ff_hot), `signoff sim signoff/invslope.toml cmp_delay --corner X`, schematic. Shrinking its PMOS
mirror trades offset for delay (tt, 1.1 mV/us: sigma 1.0 mV / 0.82 us, 1.11 / 0.70, 1.22 / 0.57,
1.4 / 0.51), so the topology was changed instead. Attempts (same bench, schematic):

1. Resistor loads on the 8/6 pair, a low-gain second stage (PMOS load of diode units), a PMOS
   common-source stage, the inverter: 1.11 us at tt (stage-2 pair in triode with regular-Vt
   loads), 0.98 us with lvt loads. Missed; no other corner run.
2. Resistor loads (res_xhigh_po, 2.2 Mohm), a preamplifier with diode plus cross-coupled lvt loads
   (positive feedback 2/3 of the diode conductance by unit count: no hysteresis), a five-transistor
   stage, a trip-margin stage of 3 matched units against one IB unit, the inverter:
   0.448 / 0.447 / 0.467 us, 1.75 uA at tt. But res_xhigh_po's voltage-dependent body overflowed
   in one mismatch sample ("out of range for ^"), which voids the offset row.
3. Attempt 2 with res_high_po loads (4 × w 0.35, l 552 per side): **0.507 / 0.508 / 0.508 us**
   (met), delay10 0.54–0.59 us, 1.754 uA at tt, offset_mc sigma 1.48 mV over 30 samples
   (comparator alone 0.63 mV). Kept.
- Trip margin set by channel length failed over corners (a 1/10 sink against the balance current
  held at tt, not at ss_cold). Fix: the ratio by unit count.

## Fixed delays (D8, D10 in rtl/invslope_ctrl.sv)

D = 2 (synchroniser and counting convention) + round(comparator delay at the run-down slope +
resistor lag). First set from the first-cut comparator: with D8 = 2, D10 = 4, adc8_five at tt gave
9, 65, 129, 193, 249 (ideal 8, 64, 128, 192, 248) and adc10_fs 993 (ideal 992), one count high
each, so D8 = 3, D10 = 5 (adc8_five then exact, `signoff run`, tt). With the faster comparator
(0.51 us at 1.1 mV/us, 0.56 us at 0.41 mV/us) the sums predicted 0.6 and 2.2 counts, so D8 = 3 and
D10 = 4 were tried. adc8_three then gave 8, 128, 248 at ss_cold and at ff_hot (exact), but adc10_fs
at tt gave 993 with D10 = 4: the 10-bit trip is about 2.7 counts late, not 2.2 (the prediction left
out what else delays the trip, such as the switches' charge and the OTA's settling at the slow
slope). D10 = 5 again.

## Crossings (run once, outside CI)

Each block's shortest bench was run once at the crossings the specification's ranges allow, with a
throwaway configuration outside the repository holding the same cells and benches and three more
corners: ff, 85 C, 1.7 V, passives low (ff_hot_lowv); ff, 85 C, 1.9 V, passives high
(ff_hot_passhigh); ss, −40 C, 1.7 V, passives low (ss_cold_passlow). ss, −40 C, 1.7 V with passives
high is the locked ss_cold. Schematic netlists, `signoff sim CONFIG BENCH --corner X`. The ota_ac and
cmp_delay rows were run again, with the same throwaway corners, after those benches took their IB
from the bias block (see Benches below); the first run, with a fixed 0.25 uA feed, gave 81.9 dB /
71.5 deg, 77.4 / 82.1, 84.4 / 77.8 and 0.51 / 0.58, 0.57 / 0.64, 0.45 / 0.48 us.

| bench | ff_hot_lowv | ff_hot_passhigh | ss_cold_passlow |
|---|---|---|---|
| ota_ac gain / PM (IB from the bias block) | 77.8 dB / 77.6 deg | 76.7 dB / 82.6 deg | 84.4 dB / 78.4 deg |
| cmp_delay delay8 / delay10 (IB from the bias block) | 0.45 / 0.51 us | 0.59 / 0.66 us | 0.45 / 0.50 us |
| tg_ron ron_max (T-switch S_in) | 8.9 kohm | 6.2 kohm | 47.3 kohm |
| sum_leak | 3.1 pA (4573 pA before the fix) | 3.1 pA | 0.0005 pA |
| bias_startup t_settle / iref (1 us and 1 ms ramps) | 0.70 us / 315 nA | 0.86 us / 237 nA | 0.60 us / 244 nA |

Other crossings of the OTA and the bias (ff at −40 C, ss at 85 C, sf, fs) were run in scratch
during their first cuts, with their own headers; all held.

- **S_in leaked 4.6 nA into SUM at ff, 85 C, VDDA = 1.7 V** with VIN at its top, 1.7 V: the lvt
  PMOS of the off S_in sits at Vsg = 0 there (at 1.9 V its gate is 0.2 V above its source, which is
  why the locked ff_hot corner showed only 8 pA). Fix: S_in became the T-switch the design review
  proposed (two TGs in series, pw = 32 each, with a shunt TG to VCM at the middle, on while S_in is
  off); 3.1 pA at that crossing. The case is kept as the row `sum_leakage_low_supply` (sum_leak at
  1.7 V at every corner), and sum_leak now runs the integrator parent itself, not a copy of its
  switches. S_in's on-resistance (tg_ron, the series pair) is 47 kohm at ss_cold.

## Benches

- **The block benches fed IB from a fixed 0.25 uA source**, not from the bias block, so their
  figures at ss_cold and ff_hot were not the circuit's own there: the beta multiplier gives 0.18 uA
  at ss_cold and 0.32-0.34 uA at ff_hot. Seen at a review of the benches; the comparator's header
  already held one run with the bias's own current (0.60 us at ss_cold against the bench's 0.51).
  Fix: ota_ac, ota_noise, offset_mc and cmp_delay each place invslope_bias, enabled through kit
  inverters, on the IB pins as the converter does, and fail when a bias core sits at rest at the
  DC operating point (an output under 50 nA; the start-up does nothing in a DC solution). Figures
  (`signoff sim signoff/invslope.toml BENCH`, schematic), fixed feed → bias block: gain 84.1 / 84.2 /
  81.9 → 84.0 / 83.9 / 76.8 dB and phase margin 79.8 / 88.6 / 71.6 → 80.5 / 82.2 / 78.4 deg
  (tt / ss_cold / ff_hot); noise 5.32 → 5.39 uV and 1/f corner 119 → 157 Hz (the bias's own noise
  reaches the OTA's tail and stage 2); offset sigma 1.48 → 1.53 mV; comparator delay at 1.1 mV/us
  0.51 / 0.51 / 0.51 → 0.51 / 0.60 / 0.45 us. Every row still met. The full-ADC decks always ran
  the bias block.
