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
- **Phase margin 59.7 deg at ff_hot** with Rz = 29 kohm. Fix: Rz = 62 kohm; 71.6 deg.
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
