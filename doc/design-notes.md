# invslope — design notes

These notes describe how each block works and keep each design failure met while building the
converter, with its cause and fix, and each attempt at a missed limit (what changed, the figure, the
run). Figures name the run that made them. They are from the schematic netlists (estimated wire
loads, junction areas) unless they say extracted.

## Converter (spice/adc.spice, spice/integrator.spice)

The two parent levels are not listed cells. The decks include them and signoff supplies the leaf
cells. The control (`rtl/invslope_ctrl.sv`) runs as one d_cosim (Icarus) instance, whose model the
deck defines. Its phase outputs leave the logic through dac_bridges at VDDD levels into kit
inverters on VDDA, and those inverters drive the switches, so no ideal edge reaches an analog block.
Digital pins enter the logic through kit buffers on VDDD and adc_bridges whose two thresholds are
both VDDD/2; the comparator's buffer, on VDDA, has its own bridge at VDDA/2. An unknown between two
thresholds would reach Icarus, which reads an unknown followed by a 1 as a second edge. The result
pins are bridged to 0 and VDDD for the bench. The decks take VDDD from a parameter `vddd`, which is
`vdd` unless a deck sets it (Supply split, below).

Switch controls come in pairs (on when high, and the complement) from kit inverters on VDDA. The
nine transmission gates of the integrator are one leaf, `invslope_sw` (`spice/sw.spice`), at fixed
sizes, so one layout serves them; the parameterised gate of the first cut is retired. The switches
are sized per use:

| switch | passes | NMOS W/L | PMOS W/L (lvt) | Ron, worst at ss, −40 C, 1.7 V |
|---|---|---|---|---|
| S_in8, S_in10 | VIN 0.9–1.7 V | 2/0.25, two in series | 32/4, two in series | 47 kΩ (series pair) |
| S_in shunt to VCM | middle of the T-switch | 0.42/0.25 | 0.42/4 | holds the middle only |
| S_ref8, S_ref10 | VREFN 0.1 V | 1/0.25 | 0.42/0.5 | 1.3–1.6 kΩ (NMOS alone) |
| S_rst | SUM to VOUT 0.25–0.9 V | 8/0.25 | 2/0.5 | 22 kΩ, Ron·C_int ≈ 1 us |

- The PMOS devices are lvt because a regular PMOS does not conduct at 0.9–1.1 V at ss, −40 C and
  1.7 V. L = 4 um where a PMOS must hold off VIN = 1.7 V against VDDA = 1.9 V at ff, 85 C, where
  its gate is only 0.2 V above its source.
- S_in is a T-switch: two TGs in series and a shunt TG from their middle to VCM, on while S_in is
  off. Off, the inner TG has almost no voltage across it, so the outer TG's leakage goes to VCM and
  not into SUM. Each series TG has twice the first cut's PMOS width, so the pair's Ron is that of
  the first single TG.
- S_rst is held hard off (Vgs ≤ −0.25 V, Vsg ≤ −0.8 V), so its leakage is in fA.

## Integrating R and C (spice/rint.spice, spice/cint.spice)

- R8 is 8 and R10 is 32 equal res_xhigh_po units in series (w = 0.35 um, l = 172.2 um, about
  1.27 MΩ each at tt), so R8 ≈ 10.15 MΩ and R10 = 4·R8. The 1:4 ratio is a count of equal units and
  holds across corners. Each unit is its own instance (its own mismatch draw), and the capacitance
  at every joint lets the simulation show the distributed lag R·Cd/6.
- A unit's area capacitance to the substrate (about 5 fF, half at each end) is in the kit's combined
  model, and its sidewall is not. The kit's per-device model writes the sidewall as
  2(l + 2·2.08 + w) · crpfsw_precision_1_1, half at each end, at 50.4 aF/um in its typical r+c
  table. The project restores that term, 17.8 fF a unit at typical, in place of the 2.3 fF joint
  estimates (the 2-3 um of joint wire lie inside it). Since the resistors are drawn it is added to
  signoff extract's netlist by `scripts/rint_netlist.tcl` (Layout, below), because LVS refuses
  ideal capacitors in the schematic; `spice/rint.spice` holds only the strips, so a `--schematic`
  run has R's area capacitance alone. Magic's rule for plain poly over field,
  55.27 aF/um, would give 19.5 fF. R10's distributed capacitance is then about 0.74 pF and R8's
  0.19 pF, and the lag R·Cd/6 is 5.03 us for R10 and 0.31 us for R8 at tt (`model_rsw` in
  model_five, tt; 1.67 and 0.10 us before).
- The sidewall is scaled by the kit's poly-over-field corner factor sw_fox_poly_cap (1.19 at cap
  high, 0.81 at cap low), as the kit scales the area term, so it follows the cap corner, high at
  ss_cold and low at ff_hot. That factor spreads it by ±19%, more than the kit's older r+c tables do
  for the sidewall (−7% and +11%), so the corner lags are spread a little wider than those tables
  imply. R10's lag: 5.03, 6.88 and 3.46 us at tt, ss_cold and ff_hot, R8's 0.31, 0.42 and
  0.21 us (`model_rsw` in the model benches at each corner).
- **The sidewall's table entry is missing at two corners.** A first cut used crpfsw_precision_1_1
  itself. The combined set defines it only in its typical and res-low/cap-low tables, so at ss_cold
  every deck stopped on an undefined parameter (offset_mc, `signoff sim`). Fix: the typical value
  times the corner factor.
- **R's temperature coefficient.** ngspice drops the kit card's tc1 and tc2 for res_xhigh_po's body
  (its resistance is a voltage-dependent expression). The lock's corners carry the card's factor
  `xhigh_tc` (0.99507, 1.17196, 0.86152 at tt, ss_cold, ff_hot), and `invslope_rint` takes it as a
  subcircuit parameter `tc` (default 1) that scales every strip's length: the integrator and each
  bench that places the cell pass `tc={xhigh_tc}`. The cell's own netlist keeps tc = 1, so LVS
  compares the drawn lengths, and `scripts/rint_netlist.tcl` writes the same parameter into the
  drawn netlist. A length of 1.1 times the drawn one, tried once, failed LVS as it should. The kit's
  body capacitance scales with the length too, which puts R10's lag about 3.9% high at ss_cold and
  3.1% low at ff_hot. `rint_tc` holds R8 to the card's formula within 1% at every corner: 10.104,
  13.686 and 7.436 MΩ (`signoff run signoff/invslope_rint.toml`, extracted; the schematic gives
  the same digits). With it R10's lag is 5.07, 8.48 and 2.94 us at tt, ss_cold and ff_hot
  (`model_rsw` in `model_five`, extracted), against 5.10, 6.96 and 3.52 us before.
- **rint_lag10 missed at ss_cold.** That row holds R10's lag within 2.5–7.5 us at every corner, a
  band set on netlists without the coefficient. With it the lag at ss_cold is 8.48 us. Most of the
  line's capacitance is the strips' sidewall, which only the drawn netlist carries: the schematic
  strips alone give 1.16, 2.21 and 0.60 us at tt, ss_cold and ff_hot (`signoff sim
  signoff/invslope_rint.toml rint_lag --schematic`). The lag is R·C_line/6, R is 17% up at −40 C by
  the card, and C_line is set by minimum-width strips, whose R·C is the least for a given R.
  Attempts, each `rint_lag` on the drawn leaf at the three corners:
  1. The coefficient by strip length: 5.07 / 8.48 / 2.94 us at tt / ss_cold / ff_hot.
  2. R10's strips over a shield, an ideal source at VCM + 0.04·(V(N10) − VCM) in a copy of the
     bench (R10's substrate terminal, which carries the body and sidewall capacitance, on it):
     4.15 / 6.94 / 2.40 us. ss_cold is met, ff_hot falls under 2.5 us and tt under
     `rint_lag10_d10`'s 4.91 us.
  3. The same shield at 0.025: 4.49 / 7.52 / 2.61 us. ss_cold is 0.02 us over.

  Analysis: a change of the line's capacitance or of a shield's drive scales the three corners
  alike (ss_cold/tt = 1.67, ff_hot/ss_cold = 0.347). The band at every corner then holds only for
  7.21–7.5 us at ss_cold, that is 4.3–4.5 us at tt, where D10 = round(2.591 + lag) is 7, not 8,
  and `rint_lag10_d10` (the band for D10 = 8) is missed; the two rows together allow at most
  7.5/4.91 = 1.53 between ss_cold and tt. Meeting the row needs a driver for a shield at about 3%
  of the line's swing (a new block, with its own current) and D10 = 7 with its band derived again.
  Neither is built, and the row stays in `signoff/pending`. AZ takes the lag out of the code;
  without AZ the 10-bit model code at ss_cold reads 3 LSB high (model_code10, limit 4).
- C_int is 32 cap_mim_m3_1 units of 30 × 28.3 um, because the kit's generator stops at 30 um:
  54.8 pF at tt by the unit's figure (28 units gave 48.04 pF at tt, 53.91 pF at cap high and
  42.47 pF at cap low, `cint_cap`, schematic). It went from 28 to 32 units for the AZ reading's
  swing (Auto-zeroed reading, below). The first cut's four 77.4 um squares (48.11 pF)
  could not be drawn. The kit's first terminal is the top plate. The bottom plate (metal 3, with its
  substrate capacitance) is placed on the OTA output, the low-impedance side, and the top plate on
  SUM.
- C_int's floor is the swing: a full-scale reading must leave VOUT at or above 0.25 V at ff, 85 C,
  with R low and its 85 C factor (0.8615). For the 8-bit conversion that was
  0.8 V · 256 us / (0.65 V · 8.631 Mohm · 0.8615) = 42.38 pF, which 28 units met by 0.2%. The
  10-bit AZ reading at 1.9 V adds the pedestal: (0.8 V · 1024 us + 1.0 V · 74 us) /
  (0.65 V · 34.52 Mohm · 0.8615) = 46.20 pF, the row `cint_swing` now.
- **res_xhigh_po's body overflowed under mismatch.** In `make mismatch` (adc8_three, 8 samples at
  tt) sample 3 printed "-1.3404e+159, 2 out of range for ^" in one R8 segment's behavioural body
  during the first Newton steps of the operating point. ngspice recovered by gmin stepping and the
  conversion gave 7, 127, 248, but signoff voids a run with an error in it, so the sample is a
  listed miss. The comparator's loads met the same overflow once and became res_high_po. R8 and
  R10 stay res_xhigh_po as specified. SUM and the resistor lines have no DC path at the operating
  point but switch leakage, so Newton's first steps can put a strip's body far off. Fix:
  `benches/adc_common.inc` sets `.nodeset` on SUM, N8 and N10 at VCM. On the netlist of that record
  (commit f8ffbf2, the same seed) sample 3 printed the error without it and reached its operating
  point cleanly with it and converted 7, 127, 248 (`signoff sim signoff/sweeps/adc8_mismatch.toml
  adc8_three --corner tt --samples 3`, both ways). `make mismatch` on the extracted leaves then ran all 8 samples, every
  one in order and within 1 LSB (datasheet); those samples are new draws, since the drawn leaves
  changed the instance list.
- **C_int's plates were the other way round.** The file's comment said the bottom plate sat on the
  OTA output, but the instances put the kit's first terminal, the top plate, there. The kit's
  ngspice model has no plate-to-substrate capacitance, so in simulation the swap moves only its
  small series resistance from one plate to the other. Fix: the instances now put the top plate on
  SUM, as the comment and the OTA's Cc have it.

## Bias (spice/bias.spice)

The bias is a beta multiplier. MN1 (one unit, a diode) and MN2a–d (four units) share the gate NB,
and RB from MN2's sources to VSSA sets the current. The PMOS mirror MP3/MP4 forces equal branch
currents. In weak inversion I = n·VT·ln(K)/RB, which is PTAT over RB and gives the least corner
spread a beta multiplier can. The core carries 2 × 0.25 uA at tt. MNO sinks one unit from the OTA's
IB and MPO sources one unit into the comparator's.

- Start-up draws no static current once the core runs. Y is a capacitive node, 0 at power-up and
  reset to 0 by MNRY while EN is low. X = NOR(Y, ENB). With EN high and Y low, X is high and MNS
  pulls PB low, which turns the PMOS mirror on and charges NB. The weak copy MP5 then charges Y, and
  once Y passes the NOR's threshold X falls and MNS turns off.
- Power-down: MPPU pulls PB to VDDA and MNPD pulls NB to VSSA. The NOR holds X low so that the
  start-up cannot fight the pull-up, and MNRY discharges Y so that the core starts again when EN
  rises.

- **False current in the start-up bench.** The default trapezoidal integration rang on the bench's
  10 ohm / 1 nF supply node at 0.2 us steps and showed ±0.12 uA that was not there in the EN-low
  window. Fix: `option method=gear` in benches/bias_startup.sp; EN-low current now reads 20 pA.
- **A figure printed as `-0`.** Clamping with `x*(x gt 0)` printed a negative zero, which a lone
  maximum judges as negative. Fix: clamp with `(x+|x|)/2`.
- The core current moves with corner as a beta multiplier's does: 179 nA (ss_cold), 243 nA (tt),
  320 nA (ff_hot) at the outputs; bias plus its outputs 0.99 uA at tt against 0.6 uA of budget plus
  0.5 uA of outputs. Start-up within 1 us at every corner and both ramps
  (`signoff sim signoff/invslope.toml bias_startup --corner X`, schematic).

## OTA (spice/ota.spice)

The OTA is a two-stage Miller amplifier whose output rises when INP rises. IB is the diode M0, one
lvt PMOS unit from VDDA, and the bias block sinks about 0.25 uA from it. ENB high parks the block.

The input pair M1/M2 is lvt PMOS, W/L = 200/5 each, in weak inversion, with its n-well on the tail.
We chose the large gate area for flicker noise: at 1000 um² per device the pair's own 1/f corner
sits near 90 Hz. At 0.625 uA a side the pair runs at gm/I ≈ 19 (gm ≈ 12 uS), which keeps the white
noise low. |Vgs| is 0.38 V at tt and 0.60 V at ss, −40 C, which leaves the tail 0.12 V above its
Vds,sat at 1.7 V. At equal area a shorter, wider pair has more gm per uA, so L stays at 5 um.

- The NMOS mirror is five 6/20 devices in series on each side (composite 6/100, L = 20 um being the
  kit model's longest bin). It runs in strong inversion, so its gm is far below the pair's and its
  noise referred to the input drops by (gm3/gm1)². Its 600 um² of gate per side offsets the NMOS's
  8× flicker coefficient. In .noise at tt the mirror gives about half the 1/f noise at 1 Hz.
- Rlev lifts M1's drain XD to the level of the mirror diode (about 0.84 V, while X sits at M6's Vgs,
  about 0.52 V), so M1 and M2 see equal Vds and the first stage's finite gain (about 200) adds no
  systematic offset. It carries M1's drain current, which a current source sets, so its own noise
  reaches X only through M1's gds.
- M6 (40/1) runs in weak inversion, gm6 ≈ 65 uS at 2.8 uA, against 48 pF on OUT. L = 1 um gives
  the output resistance and keeps M6 saturated down to VOUT = 0.25 V.
- Cc is 24.0 pF, 14 equal cap_mim_m3_1 units of 30 × 28.3 um. It sets the unity-gain frequency near
  70 kHz. The bottom plate (metal 3, with its substrate capacitance) is on OUT and the top plate on Z.
  Rz (res_high_po 0.69 × 130, about 62 kΩ) puts the left-half-plane zero a little below the output
  pole, for margin at ff, 85 C, where gm6 is lowest. A triode MOS fed from the bias would track gm6
  better than poly.
- Every current source is the same lvt PMOS unit, W/L = 4/4 (0.25 uA in weak inversion), and ratios
  are set by unit count because the kit's Vth depends on W. The tail has 5 units (1.25 uA) and stage
  2 has 11 (2.8 uA at VOUT = VCM). The OTA draws 4.44 uA at tt with the bias block's current
  (`ota_ac`, figure idd_ota_ua).
- Parked, a local inverter pulls M0's gate line to VDDA (every PMOS source off) and the mirror gates,
  X, OUT and TAIL go to VSSA. The OUT pull-down (W = 1 um) empties C_int's top plate within WAKE.

Failures and attempts:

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
- **Rlev was res_xhigh_po** (w = 0.35, l = 74, about 545 kΩ). ngspice drops that model's
  temperature coefficient, so no corner moved Rlev by its +17% at −40 C or −15% at 85 C, and its
  behavioural body can settle at a false operating point. A follower deck at ff_hot found one: XD
  at −1.4e9 V and a 374 mV offset. Fix: six res_high_po segments of 0.35 × 90.2 um in series (about
  91 kΩ each), whose coefficient is modelled. The systematic offset of a unity follower at VCM with
  the bias block's current and no mismatch is 0.043 / 0.047 / 0.097 mV at tt / ss_cold / ff_hot
  (0.047 / 0.151 mV at tt / ss_cold with the old resistor). The DC gain at ff_hot fell from 76.8 to
  74.2 dB, because the modelled resistance at res low and 85 C moves M1's Vds. Both runs are from a
  scratch follower deck built from offset_mc's OTA part, schematic netlist.
- **Cc as two 77.4 um MIM squares could not be drawn.** The kit's Magic generator clamps a
  cap_mim_m3_1 unit to 30 × 30 um. Fix: 14 separate units of 30 × 28.3 um (24.02 pF by the kit's
  model against 24.05 pF before). ota_ac on the schematic after both repairs: 84.04 / 83.94 /
  74.23 dB, 80.3 / 82.2 / 78.1 deg; ota_noise 5.39 uV, 156 Hz.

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
- **Every register clocked in standby.** With EN low and CLK running the control drew 2.746 uW at
  typical (registers 1.62 uW, clock tree 1.13 uW; the flow's standby step on the ungated control),
  about 1.5 uA at 1.8 V against 0.55 nA from VDDA. Fix: the kit's latch clock gate
  (sky130_fd_sc_hd__dlclkp_1) in the RTL drives every register. Its enable is EN or BUSY or awake
  or a held START or not IDLE or the reset synchroniser not yet released, so the edge that clears
  the state after EN falls is still taken, WAKE still follows EN rising, and the reset synchroniser
  needs no free clock. A gate on EN alone would have lost that edge, leaving BUSY high and WAKE
  skipped at the next EN rise. Standby is now 0.027 uW, almost all of it the gate's own clock pin
  (`logic_flow`, typical library, routed). The logic bench checks that no clock edge reaches the
  registers for 1100 cycles after EN falls and the state clears, even with a START, and that WAKE
  and a conversion follow EN rising. Breaking the enable on a scratch copy was caught: without
  awake 3 failures, tied high 2, without the reset term 1.
- **Time reversals after the gate came in.** The co-simulation compiled the kit's cell model, whose
  1 ps precision became the whole run's, and the Icarus shim again reported ngspice's
  sub-nanosecond step backs (adc_en and adc10_fs voided, tt). Fix: `make cosim` reads the kit's
  models with their timescale set to the wrapper's 10 ns tick (`build/cosim/kit_cells.v`).
- **The kit's cells as roots.** Compiled with the kit's library, about 440 cells became top-level
  modules, and the shim took the first. Fix: `-s` names the root of each compile.

## Comparator (spice/cmp.spice)

The comparator is open loop. OUT goes high when INP (the integrator output, 0.25 to 0.9 V) rises
above INN (SUM, about VCM). Along the signal path, as INP rises through INN:

- Stage 1: the offset-setting pair M1/M2 (regular Vt, four 2/6 units a side) drives the res_high_po
  loads R1/R3 (2.2 MΩ each). N1 falls and N3 rises with a gain of about 12 (9.4 at ff_hot, 14.5 at
  ss_cold). There is no mirror, so there is no large-gate pole. Resistor mismatch is 0.07% per load.
- Stage 2: M21/M22 drive lvt PMOS loads, three diode units and two cross-coupled units a side. The
  positive feedback is 2/3 of the diodes' conductance, set by unit count, so it stays below 1 at
  every corner and sample and the stage has no hysteresis. The gain is about 7, and the diodes bound
  the swing.
- Stage 3: a five-transistor stage M31/M32 with the lvt mirror M33/M34. At balance N5 equals N33.
- Stage 4: M35a–c (three units matched to M33, gate N5) work against M36a–b (two IB units). At
  balance M35a–c would carry 0.75 uA against 0.5 uA, so N6 sits high and OUT low and the trip is never
  early. N6 falls once N5 is about 15 mV above balance, about 2 uV at the input.
- Output: the inverter M7/M10. N6 swings rail to rail, so the inverter draws no standing current.

IB is a diode-connected NMOS (MB) fed by the bias block, and every tail is a set of IB units. With
ENB high, IB is pulled to VSSA, VK (the supply of the load resistors and of every PMOS load) is
opened, the inverter's pull-up is opened and OUT is pulled to VSSA. Parked, it draws 20 pA at tt and
50 pA at ff_hot. At ss, −40 C and 1.7 V the tail node sits at 0.25 V, 0.15 V above a Vdsat of about
0.1 V. The comparator alone has a 30-sample mismatch sigma of 0.63 mV, and up and down DC sweeps
trip at the same point on every sample.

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

### Comparator delay on the extracted layout

The row missed at ss_cold once the comparator was drawn. Each attempt below is the extracted delay8
at tt / ss_cold / ff_hot, from `signoff run signoff/invslope_cmp.toml` or `signoff sim
signoff/invslope_cmp.toml cmp_delay --corner X`:

1. First cut passing DRC and LVS: 1.05 / 1.23 / 1.01 us. The metal-3 columns stood side by side and
   the channel tracks were in alphabetical order, so P1–P3 and N1–N3 coupled 14 fF each, N5–N6
   6.5 fF, and N6 carried 31 fF against the 3 fF estimated.
2. Each column placed near its own net's stubs, and the high-impedance nets (N1, N3, P1, P3, N5,
   N6) given a quiet track or an empty slot beside them: 0.697 / 0.826 / 0.607 us.
3. Stages 3 and 4 in one mixed row, so N5 and N6 stay short: 0.658 / 0.786 / 0.567 us.
4. The stage-2 pair moved into the load row: 0.658 / 0.796 / 0.567 us, worse, reverted. With the
   pair back and the rows centred: 0.648 / 0.779 / 0.564 us.
5. Schematic runs at ss_cold with added capacitance showed where the delay goes: 8 fF on N5 costs
   75 ns and on N6 54 ns, while only 6–9 fF of wiring was left on them. Most of their load is
   their own gates, and they slew on 0.125–0.25 uA. A second stage-3 tail unit alone gave 0.599 /
   0.714 / 0.543 us (still missed).
6. A second stage-3 tail unit and a second M36 unit, which keeps the stage-4 ratio at 2/3 and so the
   trip margin: **0.549 / 0.662 / 0.484 us, met** (delay10 0.593 / 0.662 / 0.533 us). It costs
   0.5 uA: the comparator draws 2.21 uA at tt, 0.01 uA over its 2.2 uA budget line, and the
   converter 7.16 uA against the 7.3 uA budget and the 10 uA limit. Kept.

The schematic's wire estimates (2 fF + 0.1 fF/um) were three to nine times too small here: P1/P3
came out at about 28 fF against 3 fF, N1/N3 at 18 against 5, N5/N6 at 6–9 against 3. The blocks
that stay schematic (bias, switches, R, C_int) still carry such estimates, so their figures may be
optimistic by as much.

## Fixed delays (D8, D10 in rtl/invslope_ctrl.sv)

The code is the raw count less a fixed delay D, one a mode, written in the RTL as a design
constant. D is derived from block figures at tt and never set from a conversion:

    D = 2 + t_cmp + t_lag, rounded

The 2 is the synchroniser and the counting convention: S_ref closes half a cycle into DEINTEGRATE,
the comparator's edge is taken by two flops, and the count is latched one edge later, so an ideal
trip at a whole count c gives the raw count c + 2. t_cmp is the comparator's delay at the mode's
run-down slope at tt, Vref/(R·C_int): 1.64 mV/us at 8 bits and 0.41 mV/us at 10 bits. t_lag is
R's distributed lag R·Cd/6, a delay of the whole current waveform, so it moves the trip by itself.

| term | D8 | D10 | run |
|---|---|---|---|
| synchroniser and counting | 2 | 2 | the RTL |
| comparator delay at the run-down slope | 0.541 us (1.64 mV/us) | 0.591 us (0.41 mV/us) | cmp_delay (delay8_tt_slope_us, delay10_us), tt, extracted |
| R's lag | 0.310 us | 5.030 us | model_rsw (tlag8_s, tlag10_s) in model_five, tt, schematic with the sidewall |
| sum | 2.85 | 7.62 | |
| D, rounded | 3 | 8 | |

The conversions then check the constants: adc8_five at tt gives codes 8, 64, 128, 192, 248 (exact),
adc10_fs 992 and adc10_low 32 (both exact), on the mixed netlist (`signoff sim
signoff/invslope.toml BENCH --corner tt`, OTA and comparator extracted). Without the phase-change
charge the model put the 10-bit trip 5.45–5.52 counts after the ideal crossing at tt and read 511
and 991 at 1/2 and 31/32 FS; with it, 32, 512 and 992 (model_five, tt). Over the corners the lag
moves the 10-bit codes by about ±2 counts (R10's lag 3.46 to 6.88 us): the model reads 33, 514,
994 at ss_cold and 30, 510, 990 at ff_hot, within the 4 LSB limit.

With every leaf drawn, the terms were taken again from the extracted netlists at tt: R10's lag
5.100 us and R8's 0.305 us (`rint_lag`, the drawn resistors with their sidewall, `signoff run
signoff/invslope_rint.toml`), and the comparator's delay 0.541 and 0.590 us at the two slopes
(`cmp_delay`, tt, extracted, unchanged). D8 = 2 + 0.541 + 0.305 = 2.85 and D10 = 2 + 0.590 + 5.100
= 7.69, so both constants stand (3 and 8). R10's lag rose by 1.4% with the drawn joints' wire. R8's
fell by 1.6%: its driven strips couple into R10's floating line, which feeds SUM ahead of R8's
own current. The row `rint_lag10_d10` holds R10's extracted lag to 4.91–5.90 us at tt, the band in
which D10 stays 8.

With R's coefficient and C_int at 32 units the sums at the three corners are D8 = 2.85, 3.17 and
2.65 and D10 = 7.66, 11.14 and 5.47 counts (tt, ss_cold, ff_hot; R's lag from `model_rsw`, the
comparator's delay from `cmp_delay`, extracted). The constants stay 3 and 8, derived at tt: without
AZ the 10-bit code carries the rest, 3 counts at ss_cold and at ff_hot in the model
(`model_code10`, limit 4), and an AZ reading removes it. `cmp_delay` still drives its comparator
at the slopes of the 28-unit, room-temperature design (1.64, 1.1 and 0.41 mV/us); with 32 units
and R's coefficient the 8-bit run-down slope is 1.38 mV/us at tt and 0.91 mV/us at ss_cold, and
the 10-bit one 0.35 mV/us at tt. By the delay law through the two measured points (exponent 0.036)
the delays at those slopes differ by under 1%, which leaves D8 and D10 as they are; the bench was
not rerun at the new slopes.

- **D set from the conversion that checks it.** D8 = 3 and D10 = 5 were first set from the transistor
  runs at tt (the sums then predicted 2.6 and 4.3 counts, and adc10_fs read 993 with D10 = 4). One
  input cannot tell a delay from a gain error, and the resistor's lag in those runs left out the
  strips' sidewall capacitance (below). Fix: the derivation above, with the sidewall; D10 = 8.
- **Lag without the strips' sidewall.** With only the kit model's area capacitance and 2.3 fF of
  joint wire, R10's lag was 1.67 us at tt (R8's 0.10 us); with the sidewall it is 5.03 us (0.31 us).
  A D10 set from the first figure would have left 10-bit codes about 3 counts high in silicon.

## Auto-zeroed reading (AZ pin)

With AZ high at START, one reading is two conversions in one frame: a zero half with VCM at the
input and an input half with VIN, each after the same pedestal, and the code is the difference of
their counts. Both counts carry the same fixed delay, the comparator's delay and offset, the OTA's
offset, R's lag and the S_in edges' fixed charge, so these leave the code:

    CODE = N(VIN) - N(VCM),  each N = P (VDDA - VCM)/Vref + 2^N (vin - Vos)/Vref + d

Each half is RESET (128 cycles), PEDESTAL (P + 1 cycles, S_ped closed for P whole cycles from the
first falling edge), INTEGRATE (2^N) and DEINTEGRATE. The pedestal integrates VDDA through the
mode's resistor, so even a zero half runs down for about P counts; VDDA need only hold between the
halves. The zero half closes the zero switch and S_in's R-side half in place of the VIN-side half,
on the same edges, so it is the input half with VCM in place of VIN.

### The switch leaf for AZ

| switch | passes | devices | why |
|---|---|---|---|
| zero switch (VCM to M8, M10) | VCM | nfet 2/0.25 and lvt pfet 32/4, as the VIN-side half | a copy of the VIN-side half in size, layout and timing, so the halves' edge charges and Ron match |
| S_in's R-side half | M8 to N8 | unchanged, own controls INR8/INR8B | closed in both halves; the shunt to VCM is on while it is open |
| S_ped8, S_ped10 (VDDA to N8, N10) | VDDA | regular-Vt pfet 1/0.5 | Vsg = VDDA conducts at every corner (10.8 kΩ at ss_cold); off at Vsg = 0 its channel leaks 0.015 pA at ff, 85 C, against 8 nA with L = 0.15 |

An lvt PMOS would sit at Vsg = 0 when off and leak into R (review Z2). The leaf grew from 2,964 to
4,082 um² (146.5 × 27.9 um, 24 devices, 29 ports).

Open point, not simulated: in the zero half the VIN-side half is off while the R-side half is on,
so the shunt no longer takes its leakage to VCM. With VIN at VDDA (1.7 V at 1.7 V, hot) its lvt
PMOS sits at Vsg = 0 and leaks through R into SUM for the whole zero half. No bench converts an AZ
reading with VIN near VDDA at 1.7 V and 85 C (the AZ benches' inputs are near VCM, and ff_hot is
at 1.9 V, where the PMOS is held 0.2 V off). One run was made with a copy of `adc8_az` at 250.25
LSB (VIN = 1.682 V), not committed: at ff_hot the fraction was 0.109 count at VDDA = 1.7 V and
0.114 at 1.9 V (codes 251 and 250, the difference being where the zero's fraction fell), and 0.315
at tt (`signoff sim ... --corner ff_hot --at vdd=1.7` and `1.9`, extracted). So at 8 bits the
leakage moves the reading by about 0.005 count; 10 bits were not run. A bench for it at 10 bits is
the next step.

### Pedestal and the zero half's bounds

P is derived from two terms, at the worst corner of each:

- The shortest run-down must last at least ten of the line's slowest time constants at ss_cold,
  with R's coefficient. For a distributed line τ1 = R·C_line/π² = 6·lag/π². R10's lag at ss_cold is
  8.481 us and R8's 0.510 us (model_rsw in `model_five`, ss_cold, extracted), so 10·τ1 is 51.6
  counts at 10 bits and 3.1 at 8 bits.
- The pedestal must cover the most negative net offset at 6σ at VDDA = 1.7 V, where the pedestal's
  count is P·(1.7 − 0.9)/0.8 = P. The worst corner is ss_cold: mean 0.31 mV, σ 2.93 mV over 30
  seeds (`signoff sim signoff/invslope.toml offset_mc --corner ss_cold --samples 30`, extracted,
  C_int of 32 units), so mean − 6σ = −17.3 mV, 22.1 counts at 10 bits and 5.5 at 8 bits.

| term | 8 bits | 10 bits |
|---|---|---|
| ten time constants at ss_cold | 3.1 | 51.6 |
| 6σ of the net offset below the mean, ss_cold | 5.5 | 22.1 |
| sum | 8.6 | 73.7 |
| P | 9 | 74 |
| ZMIN (ten time constants, rounded up) | 4 | 52 |
| ZMAX (1.25·P at 1.9 V + 6σ above the mean + lag + delay + 2) | 21 | 127 |

A zero count below ZMIN means a run-down shorter than ten time constants, and a zero half that
reaches ZMAX has not tripped within its longest expected count; either flags the reading (OVR and
UNR both high, CODE 0) and ends the frame without the input half. The input half counts from minus
the zero's count, so its register holds the difference itself. Its time-out is 2^N·9/8 + D counts
after the zero's count, so its run-down limit grows by the zero's count, at most ZMAX = 127 at 10
bits, and the 12-bit counter holds the longest run-down, 127 + 1152 + 8 = 1287 counts.

The pedestal adds P/800 of a count per mV of VDDA change between the halves at 10 bits: the model
gives 0.0918, 0.0921 and 0.0918 count/mV at tt, ss_cold and ff_hot (`model_five` in `make test`,
commit 54b5ff2, a 50 mV step at the zero half's end).

### Quantisation

The difference of two rounded counts errs by up to one count, set by where the zero's fraction
falls. We state that residue rather than time both run-downs to half a cycle: the code is within
one count of the fractional difference. `adc8_az` and `adc10_az` judge the cancellation itself in
fractional counts: the input half's trip time after its S_ref edge less the zero half's, less the
ideal, at inputs a quarter LSB above a code centre (10.25 and 20.25 LSB).

### Swing and C_int

With R's coefficient R10 is 29.7 MΩ at ff_hot, and a full-scale 10-bit AZ reading at 1.9 V
integrates 0.8 V for 1024 us plus 1.0 V for 74 us. With the 28 units of 47.96 pF (42.5 pF at
ff_hot, schematic) VOUT would have ended near 0.19 V by hand, below the 0.25 V at which the OTA's
gain and the loop are judged. C_int is resized by whole units to 32 (4 × 8, 54.8 pF at tt,
schematic): 31 would do by hand (0.26 V), and 32 fills the array's eighth row. The row
`cint_swing` takes the new floor, 46.20 pF. The over-range margin is unchanged: inputs from full
scale to 9/8 FS read OVR and may end lower, as before AZ.

- k = R8·C_int/T1 rises with C_int by 32/28. The offset sigma at ss_cold is 2.93 mV over 30 seeds
  against the 3 mV row (`offset_sigma_corners`). Scaled by k alone, 33 units would put it near
  3.0 mV, so the array is not made larger.
- The model's VOUT at the end of INTEGRATE at ff_hot (`model_five`, extracted): 0.295 V for a
  10-bit conversion without AZ at 9/8 FS, 0.248 V for an AZ reading at 9/8 FS.

### Failures

- **Logic power 3.57 uW of 3.6.** The AZ registers and the result registers' own clock gate made
  CTS balance two clock trees with two bufinv_16 dummy loads (265 nW each) and two delay buffers
  (53 nW each). Fix: CTS without dummy loads or insertion delay (`flow/config.mk`), 2.71 uW.
- **Standby 0.248 uW.** The result registers' gate was clocked from CLK, so its latch toggled in
  standby. Fix: it runs from the main gate's clock, 0.028 uW.
- **The gate-level power dump stopped with `$dumpoff`.** The VCD then ran on past the dump, and
  the AZ readings that followed it changed the power figure. Fix: the gate-level AZ readings run
  before the dump starts.
- **The model did not compile once the defaults file lacked the zero half's charges.** Fix: the
  defaults are written from the block runs' own lines of the tt run, which come before the model.
- **The SDC named no AZ input and no new phase output.** The flow's timing step rejected the
  unconstrained ports. Fix: AZ joins the host inputs, and every S_ output the phase outputs'
  20 ns bound.
- **The pedestal gate's N8 via** sat 0.275 um from the reference NMOS's (via.2). Fix: the two share
  one via on the N8 stub.
- **The zero half's integrators on model_qsw's drivers.** Placed in model_qsw beside the input
  half's, they doubled the load on the shared phase drivers and slowed every edge: Q_END8 at
  0.925 V read −21.9 fC and Q_ZEND8 −17.8 fC (tt, extracted), against −28.4 and −23.8 fC with each
  pair on drivers of its own as in the converter. They ran in all three of model_qsw's passes too.
  Fix: the zero half's pair is its own deck, `model_qsz`, with one pass.
- **model_ramp's log unreadable.** The harness's new line with VOUT's lowest in each conversion
  reached the ramp's log, which `scripts/inl.py` rightly refuses line by line, so the stretch row
  model_ramp_inl went unmeasured in one CI run (`.ci/run`, 8 cores, commit 289f426). Fix: the line
  comes with the trip trace only.
- **Block runs shared between the model benches.** To cut CI's time, `model_five` and `model_ramp`
  took the parameters that `model_vs_tr` had made at the same corner in the same sign-off run, and
  `model_vs_tr` took the sign-off's own `adc8_three` run. signoff refused the shared rows:
  `model_five` "never read $SIGNOFF_NETLIST, so its figures are not this circuit's" (`.ci/run` under
  `taskset -c 2-7`, commit d131e32). It is right: a bench's figures must come from its own runs of
  the netlist it is given. Fix: the sharing is taken out again, and each bench runs its own decks.
- **A faulty circuit's reading did not trip.** Under `integrator_in8_crossed` the 10-bit AZ reading
  at 9/8 FS timed out in its input half and printed no trip trace, and `scripts/model_bench.py`
  stopped on the missing line, so model_code8 gave no value and the fault was not counted as caught
  (same run). Fix: traces are required of the readings within full scale only.

## Real-number model (model/invslope_model.sv, scripts/model_bench.py)

The model is the integrator and the comparator in real-number SystemVerilog, driven by the
unchanged control RTL. Each state takes the exact solution of its own equation over a 250 ns step,
and the model also solves up to every switch or input change, so the switch edges are exact:

- the branch current into SUM, (Vs - V(SUM)) / (R + Ron(Vs) + 1 kohm), through a first-order lag
  of time constant TLAG (the resistor's distributed capacitance, R·Cd/6 for a uniform line);
- C_int, C d(V(SUM) - V(VOUT))/dt = i, with the reset switch's RON_RST across it in RESET;
- the OTA as one pole, dV(VOUT)/dt = wu [(VCM + Vos + vn - V(SUM)) - (V(VOUT) - VCM) / A(V(VOUT))],
  with A interpolated in dB between six output levels and taken down to 0 dB at either rail
  (an assumption below 0.1 V and above 1.3 V);
- the charge onto C_int at each S_in edge beyond R's current and its lag (switch charge, clock
  feedthrough and the charge of the N8/N10 node), a step in V(VOUT) - V(SUM) at the edge,
  interpolated between three input levels;
- the comparator trips where V(VOUT) - V(SUM) crosses its offset, after a delay that follows a
  power law in the crossing's slope through the two measured points;
- the OTA's noise (white equivalent of its `.noise` estimate from 1 Hz to 10 kHz) and 4kTR of the
  conducting resistor, as one seeded Gaussian sequence.

Its parameters come from five block decks that the command bench runs at the sign-off's corner
through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (so the OTA and the comparator are extracted):
`model_ota` (gain at six output levels, unity-gain frequency with C_int and the comparator as load,
the `.noise` estimate), `model_rsw` (R8, R10 and their lag at 1 kHz, C_int, each switch's chord
resistance in place in an integrator), `offset_mc` without a seed (the OTA follower's and the
comparator's systematic offsets), `cmp_delay` (delay at 1.1 and 0.41 mV/us, less the offset's
share offset/slope), `model_qsw` (the charge at the start and the end of INTEGRATE, below) and
`model_qsz` (the same for the zero half of an AZ reading). The integrators of `model_qsw`,
`model_qsz` and `model_rsw` carry the comparator, its bias feed and its buffer on VOUT and SUM, as
the converter does. Each of `model_five`, `model_vs_tr` and `model_ramp` makes its own block runs,
and `model_vs_tr` its own `adc8_three` run. The model's default parameters, which the logic bench uses,
are the tt block runs' figures, written to `model/invslope_model_defaults.svh` by
`scripts/model_defaults.py` from `tests/cases/model_five_tt.log`.

In AZ the model takes the pedestal gate as VDDA (a model input, so a step between the halves can be
applied) behind an estimated 30 kΩ, which cancels between the halves, and the zero path as the
input path's resistance at VCM with the zero half's own edge charges.

- **Switch resistance read as small-signal.** The first `model_rsw` took each switch's resistance
  from a 1 Hz AC analysis. With the TG's PMOS made a regular device (the planted fault
  `tg_pmos_regular`), the small-signal value at 1.3-1.7 V came out negative at ss_cold, while the
  DC drop showed 16.8 Mohm at 1.1 V. A conducting switch near threshold is far from linear, and the
  integrator's current sees the chord. Fix: chord resistance, drop over current at the operating
  point, at VIN = 0.925, 1.1, 1.3, 1.5 and 1.7 V (not at VCM, where no current flows), solved to
  tight tolerances because the drops at 0.925 V are tens of microvolts. The model interpolates
  between the five levels (three were planned; a regular PMOS's peak lies between them).
- **Comparator changes lost at a long step.** With DT = 1 us the comparator's change fell in the
  past and Icarus never fires a negative delay, so every conversion read OVR. Fix: DT = 250 ns, under
  every comparator delay, and the model stops with a FAIL line if a change is already due when its
  crossing is found.
- **The ramp's inputs written with six decimals.** In the first sign-off run `model_ramp` gave no
  figure: the bench wrote the ramp's inputs rounded to 1 uV, so its ½-LSB steps (390.6 uV) varied by
  more than the 0.1% that `scripts/inl.py` accepts, and the INL script rightly refused the ramp.
  Fix: nine decimals, as the harness prints them.
- **The model bench's own figures had no tests.** Fix: the parameters (offset's share of the
  delay, noise density, unit scaling) and the worst code difference are functions with known-answer
  tests in `tests/test_model_bench.py`, on two block-run logs of a tt run and two spoiled copies;
  a block run's log that prints a figure twice or a failed measure now fails the bench.
- **A ramp whose samples sat on the ideal transitions.** With the ramp on multiples of ½ LSB, every
  other sample fell on a transition (k + ½ LSB), where the model's smallest offset decides the code:
  code 1 took one sample instead of two, and the INL read 0.50 LSB, all of it from that code
  (`make ramp`, tt). Fix: the ramp starts a third of a step off the grid; every inner code then
  takes two samples and the INL reads 0, under the ramp's ½-LSB resolution.
- **Icarus rejects an `inout` seed in a function.** Fix: the noise draws are in a task.
- **A slow first cut.** Automatic functions and two noise streams (`$dist_normal` costs about 2 us
  a call) made the first cut about four times slower per conversion than the present one. Fix:
  static tasks, the branch's Thevenin source computed only when an input changes, open branches
  skipped, one noise stream. The ½-LSB 10-bit ramp (2053 conversions) now takes about 3.5 minutes
  on one core.
- **Codes about half a count low against the transistors.** Before stage 4 the model gave 8, 127,
  247 at ff_hot against the transistors' 8, 128, 248 (model_vs_tr, 1 LSB, the limit). `model_vs_tr`
  now prints a trip trace for each conversion, from the model's harness and from `adc8_three`'s
  measures: VOUT − SUM at the end of INTEGRATE and at S_ref's edge, and the times from that edge to
  the crossing of VOUT and SUM and to the comparator's output. On the stage-4 netlists, without the
  term below, the transistors tripped 0.41, 0.52 and 0.62 counts after the model at ff_hot, and 0.39,
  0.59 and 0.71 at tt, at codes 8, 128 and 248 (`signoff sim signoff/invslope.toml model_vs_tr`,
  mixed netlist). The trace split it:
  - The comparator's share matched. Trip less crossing was 0.452–0.454 counts on transistors and
    0.442 in the model at ff_hot (0.542–0.545 and 0.531 at tt).
  - VOUT − SUM at the end of INTEGRATE agreed within 0.3 mV. In the half cycle before S_ref closed,
    the transistors' VOUT − SUM grew by 0.57–1.13 mV at ff_hot, the model's by 0.01–0.40 mV (R's
    lag alone). At S_ref's edge the transistors were 0.38–0.55 mV further from the trip.
  - The rest accrued in the first microseconds of DEINTEGRATE.
  All of it sits on C_int by the time DEINTEGRATE's ramp is steady, so a block run can measure it
  as a charge. Fix: `benches/model_qsw.sp` runs two integrators (8 and 10 bits) through RESET,
  INTEGRATE and DEINTEGRATE from phase commands through kit inverters, at VIN = 0.925, 1.3 and
  1.675 V, and prints the charge on C_int at the start and at the end of INTEGRATE beyond R's
  current and its lag. At tt the end charge is −29.9, −46.8 and −54.9 fC at 8 bits (0.62–1.14 mV on
  C_int, growing with VIN as the S_in PMOS's channel charge does) and −7.5 to −14.9 fC at 10 bits.
  The model steps V(VOUT) − V(SUM) by each charge at the S_in edge. After it, the model trips
  0.07, 0.10 and 0.15 counts before the transistors at tt, 0.01–0.20 at ss_cold and 0.03–0.10 at
  ff_hot (`signoff run`, model_vs_tr), and its 10-bit codes at tt are 32, 512, 992 (511 and 991
  before) (model_five, tt). The model's VOUT − SUM printed at the end of
  INTEGRATE holds the whole end charge, because the model adds it at S_in's edge.
- **A charge step across the comparator's threshold.** In the first CI run with the phase-change
  term, `model_ramp` gave no figure: at the start of its first conversion (an input near VCM) the
  start charge lifted VOUT − SUM across the comparator's offset inside no solver step, the next step
  found a "crossing" whose interpolated time lay milliseconds in the past, and the model stopped on
  its overdue check. Fix: a step across the threshold is a crossing at the S_in edge, scheduled
  with the delay at the step's rate over one solver step. The control ignores the comparator in
  INTEGRATE, so such a blip at its start reaches no code.
- **Trace lines in the ramp's log.** `scripts/inl.py` rightly refused the ramp's log once it held
  trace lines. Fix: the harness prints the trace only with `+trace`, which `model_five` and
  `model_vs_tr` pass and `model_ramp` does not.
- **The 10-bit ramp's INL, stretch row (1 LSB), attempt 1.** With the strips' sidewall, R10's lag
  is 5.03 us at tt, and the model's first-order lag delivers charge sooner than its settled delay
  for the first few lags of DEINTEGRATE. Inputs below about 5 codes therefore trip up to 2 counts
  early: 0.9009 V (ideal 1.2) reads 0 with UNR, 0.9021 V (ideal 2.7) reads 1, while 0.91 V reads
  12 of an ideal 12.8 (model, tt, +trace). The terminal INL through that end is 1.49 LSB and DNL
  0.50 LSB (the ramp's resolution) (`make ramp`, tt, `runs/model_ramp.txt`); it was 0 before the
  sidewall, with a 1.67 us lag. A uniform RC line delivers less charge early than a first-order lag
  (by hand for R10 at tt: a deficit of 3.4 us against 2.75 us, 4 us after S_ref closes), so the
  transistors would read about half as low there. Not met; the next attempts are a line model the
  block run can fit (`model_rsw` at several frequencies) and, in the circuit, a lag short against
  the lowest codes' run-down.
- **The same ramp on the extracted leaves** (no change aimed at the row, so no new attempt): INL
  1.86 LSB, DNL 0.50 LSB (`make ramp`, tt, every leaf extracted, `runs/model_ramp.txt`). The lowest
  codes still read up to 2 low (ideal 2.2 reads 0, 2.7 reads 1), and the terminal line through
  them tilts the rest; R10's lag is 5.10 us and C_int 50.2 pF (with Magic's plate term) in the
  model's parameters now, and the ramp's codes fall on other sides of its ½-LSB steps.
- Convergence: with the noise off, DT of 500, 250, 125 and 62.5 ns gave the same codes for 19
  inputs in both modes, with trip times within 1 ns. The noise moves the trip by 6.5 ns rms at 8
  bits and 30 ns at 10 bits (40 repeats at 1.3 V), 0.03 LSB at most.

## Control through the stock flow (flow/)

`flow/flow.sh` runs the kit's stock OpenROAD flow on `rtl/invslope_ctrl.sv` (sky130hd, slow and
fast corners, `flow/config.mk`), then its own steps: the route count from the detailed router and
the antenna check after it; a gate-level Icarus run of the routed netlist on the kit's cell models
(`tb/invslope_gate_tb.sv`, one 8-bit and one 10-bit mid-scale conversion, a VCD), a second
gate-level run with `+standby` (one conversion, EN low, then 1000 cycles of the running clock
dumped); and four OpenROAD sessions of `flow/power.tcl`, the fourth taking the standby VCD for
`standby_power_uw`. The slow (ss, 100 C, 1.60 V, maximum RC) and fast (ff,
-40 C, 1.95 V, minimum RC) sessions report the worst setup and hold slack with the 5% derate
(`set_timing_derate` in the SDC); the typical one (tt, 25 C, 1.80 V) reads the VCD and reports
the power. Each session extracts the routed design's parasitics with the kit's rule file for its
corner. The power step stops if any pin lacks activity from the VCD, so no default toggle rate
enters the figure.

Constraints: EN, START and MODE come from a microcontroller on the same clock, with 300 ns of the
period kept for each side; the switch phases must reach their pins within 20 ns of their clock
edge (a delay common to every edge is part of D); CMP and RST_N enter two-flop synchronisers, so
only their wire to the first flop is bounded (10 ns) and their hold and removal checks are dropped.

- **Clock tree of clkbuf_16.** The stock buffer list built a five-buffer tree that took 1.87 of the
  logic's 3.93 uW at typical, over the 3.6 uW stretch bar. Fix: CTS_BUF_LIST = clkbuf_4; the tree
  takes 1.13 uW and the register clock pins still see at most 0.13 ns slew.
- **Hold margin of 0.1 ns.** The routed reset net kept only 0.09 ns of removal slack at the fast
  corner. Fix: HOLD_SLACK_MARGIN = 0.2 (ten hold buffers); 0.204 ns.
- **`set_max_delay` on an output with an output delay.** The output delay is subtracted from the
  bound, so 300 ns plus a 20 ns bound gave -284 ns of slack, and without an output delay
  `check_setup` reports the port as unconstrained. Fix: a 0 ns output delay and the 20 ns bound.
- **The antenna count is written twice in the route metrics**, and adding the two entries as they
  came gave a broken sum with exit status 0. Fix: the last entry, each number checked before it is
  added, and the router's own report must agree with its count.
- `check_setup` returns 1 when the constraints are clean; `power.tcl` tests for that.
- With the clock gate in the clock path the worst paths kept their kinds: setup is CMP's 10 ns wire
  to its synchroniser (9.41 ns of slack at slow), hold is reset removal (0.198 ns at fast), and the
  phase outputs lost 0.3 ns to the gate's latency (16.0 ns of slack at slow). The gate's own
  clock-gating checks pass. The conversion's logic power moved from 3.19 to 3.18 uW (the gate takes
  0.056 uW of it). CTS puts two dummy loads on the gated tree, which cost power while converting.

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

### After the layouts

The drawn blocks' shortest benches were run once more on their extracted netlists at two crossings,
with a throwaway configuration outside the repository that includes `signoff/invslope_ota.toml` or
`signoff/invslope_cmp.toml` and adds the corners (`signoff sim CONFIG BENCH --corner X`). Every row
held.

| bench | ff, 85 C, 1.7 V, passives low | ss, −40 C, 1.7 V, passives low |
|---|---|---|
| ota_ac gain / PM | 75.7 dB / 77.5 deg | 84.5 dB / 78.0 deg |
| ota_noise vn / 1/f corner | 6.05 uV / 283 Hz | 4.69 uV / 215 Hz |
| cmp_delay delay8 / delay10 | 0.48 / 0.53 us | 0.49 / 0.50 us |

The four leaves drawn later were run the same way, each with its own configuration included
(`signoff/invslope_bias.toml` and so on, extracted). Every row held.

| bench | ff, 85 C, 1.7 V, passives low | ss, −40 C, 1.7 V, passives low |
|---|---|---|
| bias_startup t_settle / iref (1 us and 1 ms ramps) | 0.78 us / 315 nA | 0.69 us / 244 nA |
| tg_ron ron_max / S_rst over 0.1–1.7 V | 9.0 / 6.7 kohm | 47.9 / 21.8 kohm |
| rint_lag R10's lag / R8's lag | 3.52 / 0.209 us | 3.52 / 0.209 us |
| cint_cap (with Magic's plate term) | 44.67 pF | 44.67 pF |

R and C follow only the passive corner and not temperature here (ngspice drops res_xhigh_po's
coefficient), so the two columns agree for them.

## Layout (layout/*.tcl)

Each leaf is one Magic Tcl script that places the kit's generated devices and wires them on metal
1 to 4. `make layout` runs all six into `build/layout/`. Each leaf's analog configuration checks it:
zero DRC errors in the KLayout deck and in Magic's full rules, and an LVS match (netgen), with the
shorted dummies dropped. The parents (`spice/integrator.spice`, `spice/adc.spice`) are not drawn
and keep their 20 fF estimates between blocks. The six leaves sum to 107,336 um² (OTA 55,606,
comparator 13,145, C_int 26,852, resistors 6,453, switches 2,964, bias 2,316), before any space
between them.

| leaf | size | devices, ports (LVS) | extracted wiring |
|---|---|---|---|
| invslope_ota | 267 × 208 um | 58, 7 | 2701 fF |
| invslope_cmp | 89 × 149 um | 74, 7 | 303 fF |
| invslope_bias | 57.0 × 40.6 um | 23, 6 | 141 fF |
| invslope_sw | 106.4 × 27.9 um | 18, 19 | 289 fF |
| invslope_rint | 35.9 × 179.6 um | 40 and 2 shorted dummies, 4 | 751 fF |
| invslope_cint | 127.4 × 210.7 um | 28, 2 | 2573 fF (2194 fF of it plate to plate, below) |

OTA, 267 × 208 um:

- The input pair is four W = 50 units a device, ABBA over BAAB, with a dummy at each row end, in
  its own n-well on TAIL. The pair's dummies are shorted to TAIL, not VDDA, because tied to VDDA
  their p+ would forward-bias the TAIL well by about 0.5 V.
- The NMOS mirror stacks are interdigitated in one row with dummies on VSSA. The 19 PMOS current
  source units stand in one row with dummies on VDDA.
- Cc is 2 × 7 units, with the bottom plates merged on metal 3 (OUT) and the top plates strapped on
  metal 4 to a Z bus. Rz and Rlev lie beside M6.
- Gate and source/drain columns leave each row as metal-1 stubs into channels of metal-2 tracks,
  one track a net, and metal-3 spines on the left join a net's tracks.
- VSSA is the only substrate net. Every port is labelled on metal in the top cell.

Comparator, 89 × 149 um:

- Every MOS is a one-finger device with its own guard ring. Rings of equal height are shared by
  abutment. Rings of unequal height stand 0.5 um apart, because their contact rows would overlap
  out of step, and are joined on metal 1.
- The pair is four 2/6 units a side in two rows, D A B B A D over D B A A B D. The two load
  resistors are one array of 34 res_high_po bars of l = 138 um, the sides interleaved ABBA with a
  dummy bar at each end. Both chains start at VK, so N1 and N3 leave next to the transistors.
- Stages 3 and 4 share one row, so N5 and N6 stay short. Each net's metal-3 column stands near its
  own stubs, and the high-impedance nets keep a quiet track or an empty slot beside them.

Bias, 57 × 41 um:

- MN1 and MN2a–d in one row, D MNO 2a 2b 1 2c 2d D, the diode in the middle, MNO (a unit of MN1)
  inside the left dummy. MP4, MP3 and MPO in one row with a dummy at each end, MP3 in the middle.
  MP5 (0.42/16) does not fit the 4/4 pitch and sits in its own ring past the right dummy, in the
  same n-well.
- RB's four res_high_po segments side by side with a dummy strip on each side, joined at
  alternating ends. The start-up, CY and the power-down switches stand above the matched rows.

Switch leaf, 106 × 28 um:

- Each mode is one slice drawn twice, shifted in x: series TG, shunt, series TG, reference switch,
  every copy in the same orientation with the same stub lengths, since the two modes' edge charges
  enter the code. S_rst stands at the right end.
- Each 32/4 lvt PMOS is four 8 um fingers, its first terminal on the two end columns and the middle
  one, its second on the two between, so N8 and N10 take the smaller side. Gates leave to channels above and below the rows; the middle channel carries
  only signal nets, and no control line runs beside SUM, N8 or N10. The T-switch middles M8 and
  M10 are labelled, so benches still probe them as `xsw.m8`.

Integrating resistors, 36 × 180 um:

- The 40 strips (w 0.35, l 172.2) stand in one row in the order R10 12, R8 4, R10 8, R8 4, R10 12,
  with a dummy strip at each end tied to the guard ring, each resistor a serpentine joined at
  alternating ends. Both resistors share one centroid, so a linear gradient leaves R10:R8 at 4.
  SUM joins its two strips on a 10 um metal-2 lane.
- Magic gives a resistor body no capacitance, so the netlist simulated for this leaf is signoff
  extract's (run on `signoff/extract/invslope_rint.toml`, a configuration without the `extracted`
  key) with each strip's sidewall added by `scripts/rint_netlist.tcl`: one end's share at each
  strip end on N8, N10 and SUM, two at each joint, found from the extracted nets, scaled by the
  kit's sw_fox_poly_cap. `make layout` writes it to `build/layout/invslope_rint_pex.spice`, which
  the cell's `extracted` key names in the models configuration and in `invslope_rint.toml`.

Integrating capacitor, 127 × 211 um:

- Four columns by seven rows of the kit's 30 × 28.3 um unit, none shrunk. The bottom plates (VOUT)
  form one metal-3 sheet; each column's top plates (SUM) are strapped on 4 um of metal 4 to a bus
  below the array, since the generator joins only each column.
- **Magic counts the metal 4 over each unit's own top plate against the bottom plate.** The
  extraction holds 2.194 pF from SUM to VOUT beside the 28 MIM devices: about 78 fF a unit from
  that overlap (the generator's unit alone shows 74.5 fF, below) and 9.9 fF from the straps. The
  top plate lies between the two and shields them, so about 2.18 pF of it is not in silicon.
  signoff's cint_swing figure is therefore 44.67 pF at ff_hot, where an ngspice run of the same
  extracted netlist with that capacitor cut to the straps' 9.9 fF gives 42.48 pF, and every
  converter run carries C_int about 4.5% high. The row is met on both figures
  (limit 42.38 pF). We have not worked round it; the OTA's Cc carries the same error (Extracted
  against schematic, below).

Failures:

- **Magic's gencell placed nothing in batch mode** ("Box tool must be present"). Fix: `box 0 0 0 0`
  after `load`. The OTA script places devices by origin (`gencell_makecell`, then `getcell`),
  because plain `gencell` places by bounding box, which moves with the contact options.
- **LU.3 in Magic's rules:** the middle pair units of the OTA sat about 23 um from an n-tap. Fix: a
  third TAIL tap down the middle, with a symmetric gap so the centroid is kept.
- **Metal-3 minimum area** at Rz's via stack and at single-track port columns. Fix: a 0.6 × 0.6 um
  pad, and columns that run 0.4 um past their end tracks.
- **Contact spacing where guard rings of unequal height were shared** (licon.2, ct.1_b, ct.2,
  mcon.2). Fix: such rings stand apart.
- **LVS failed on the estimated wire loads** ("the schematic holds ideal elements"). Fix: the drawn
  blocks' schematics lose their wire loads, which the extraction now gives.
- **The bias's MP5 ring** left a 0.27 um metal-1 notch beside the wide dummy plate where it joined
  the row's ring (m1.2, m1.3ab). Fix: the bridge covers MP5's whole ring side, and the VDDA stub
  sits on the row's ring.
- **S_rst's NMOS as four 2/0.25 units** fell in another model bin than one 8 um device and had
  11–19% more Ron (22.8 against 20.6 kohm at ss_cold). Fix: one 8 um finger. Short multi-finger
  NMOS were avoided, because the generator staggers their gate contacts above and below.
- **The switch leaf's shared tracks** first ended inside the 10-bit slice, so N8 had about 1.3 fF to
  VCM and N10 none. Fix: both slices see the same neighbours; their couplings agree within 5%.
- **R8's strips spread one in five among R10's** put an R8 contact head beside R10's at every strip
  end, about 11 fF, which fed SUM from R10's floating line and cut R10's lag by 1% (4.976 us at tt).
  Fix: R8 in two blocks of four.
- **signoff's extraction reader refused capacitors with a parameter value** (`{2*cend}`). Fix:
  `scripts/rint_netlist.tcl` writes the value at typical with `scale={sw_fox_poly_cap}`.
- **`signoff extract` on the resistors' own configuration returns the netlist its `extracted` key
  names**, and refuses while that file is missing. Fix: Magic's netlist is taken from
  `signoff/extract/invslope_rint.toml`, which has no such key.
- **ota_ac and ota_noise probed the OTA's inner nets** X and XD. Inner nets of a drawn block keep
  their names only while the layout matches, so the planted layout fault voided the runs instead
  of failing the row. The probes guarded against res_xhigh_po's false operating point in Rlev,
  which is now res_high_po, so they were removed; the benches check only labelled nets.

Extracted against schematic (`signoff sim ... --schematic`, same benches and corners, wire loads
removed from the drawn blocks' schematics, against `signoff run`; tt, ss_cold, ff_hot):

| figure | schematic | extracted |
|---|---|---|
| ota_ac dc_gain_db | 84.04, 83.94, 74.23 dB | 84.04, 83.93, 74.22 dB |
| ota_ac pm_deg | 80.55, 82.36, 78.30 deg | 80.55, 82.38, 78.35 deg |
| ota_noise vn_1_10k_uv, corner_hz (tt) | 5.386 uV, 156.4 Hz | 5.394 uV, 156.0 Hz |
| cmp_delay delay8_us | 0.387, 0.431, 0.328 us | 0.549, 0.662, 0.484 us |
| cmp_delay delay10_us | 0.419, 0.459, 0.382 us | 0.593, 0.662, 0.533 us |
| offset_mc offset_in_mv, sigma of 30 samples, k = 1.9 at every corner | 1.58, 1.59, 1.51 mV | 1.71, 1.75, 1.75 mV |

The two offset columns draw their samples over different instance lists, so they differ by about
the spread of a 30-sample sigma (±13%). The OTA's gain moved by under 0.01 dB and its noise from
5.386 to 5.394 uV. Its
phase margin rose by up to 0.04 deg instead of falling. Magic's extraction adds the metal-4 to
metal-3 overlap across each MIM's top plate on top of the MIM device itself (74.5 fF on one
generator unit, about 4.4%), so the extracted Cc is about 25.1 pF against 24.0 pF, and a larger Cc
gives more margin. The kit's generator cell alone shows it; we have not worked round it, and C_int
would show it too once drawn. The comparator's wiring (about 350 fF) slowed it, as described under
Comparator.

## Planted faults

- `ota_layout_z_via` (layout): the via stack that joins the Cc top-plate bus Z to Rz is drawn at
  Rz's X end. Cc then lands straight on X and Rz hangs from X. Caught by `ota_phase_margin`: 80.5
  to 46.7 deg at tt and 78.3 to 44.8 deg at ff_hot on a patched copy. A first version of this fault
  (the via stack left out, Z floating) made the operating point singular, which is a crash rather
  than a figure, so the via stack is moved instead.

- `integrator_in8_crossed` (circuit, moving the model): S_in8's control pair crossed where the
  integrator wires the switch leaf, so S_in8 is open while commanded on and joins VIN to N8 while
  commanded off. The integrator stays schematic and reaches every converter and model run;
  `model_rsw` sees the fault in place, and the model's own row `model_code8` on its short bench
  `model_five` catches it: 247 LSB (10 bits: 991) at tt on a patched copy before it was committed
  (`signoff sim signoff/invslope.toml model_five --corner tt`, switches schematic then).
- `adc_cmp_inputs_crossed` (circuit): the comparator's inputs crossed where the converter wires it,
  so its output is already past threshold when the run-down starts. Caught by `over_range_code`
  on the one over-range conversion: code 0 with UNR instead of 255 with OVR at tt on a patched copy
  before it was committed (`signoff sim signoff/invslope.toml adc8_ovr --corner tt`).
- In the sign-off run with every leaf extracted (`make test`, 8 cores, commit 2048b03) the four
  faults are caught: `ota_layout_z_via` at 44.1–51.0 deg, `integrator_in8_crossed` at 244–246 LSB
  over the three corners, `adc_cmp_inputs_crossed` with code 0 and `ovr_raw_count` with six
  failures.
- Retired with the drawing: `bias_startup_on_nb` (the start-up pull-down on NB, caught by
  `bias_startup_current`) patched `spice/bias.spice`, which no simulation reads once the bias has
  its `layout` key, and went in the same commit; `tg_pmos_regular` patched `spice/tg.spice`, which
  the switch leaf replaced, so the patch could no longer apply.
- `ovr_raw_count` (logic): over-range tested on the raw count (review case S1). Caught by
  `logic_tb`: six failures on a patched copy (codes 2^N-2 and 2^N-1 read OVR in both modes). It
  was rewritten for the AZ control's result register, where the test now reads the count less D.
- `az_zero_not_subtracted` (logic): the input half of an AZ reading counts its run-down from zero
  instead of from minus the zero's count. Caught by `logic_tb`: 23 failures on a patched copy.
- With the AZ ports, `integrator_in8_crossed` crosses both of S_in8's pairs (the VIN-side half's
  and the R-side half's), since crossing one alone no longer joins VIN to N8 while S_in8 is off; on a
  patched copy `model_five` at tt gave `model_code8` 246 LSB.

## Integrator loop (benches/loop_gain.sp)

`ota_ac` judges the OTA with C_int to a fixed source. In the converter C_int is the feedback
element, and in RESET and WAKE the OTA is a follower through S_rst with a light load, where the
nulling resistor flattens the loop gain. `loop_gain` builds the integrator from its leaf cells as
`spice/integrator.spice` wires them, except that the OTA drives its own node, so a probe fits
between its output and the VOUT net. Tian's method takes the loop gain from two `.ac` runs (a
voltage and a current injected there), 1 mHz to 10 GHz, at three points: RESET (S_rst closed),
INTEGRATE with S_in8 closed and VIN at full scale, VOUT at VCM, and the same with VOUT at 0.25 V.
The comparator and its buffer load VOUT and SUM, a bias block feeds IB, and the switch controls
come from kit inverters.

| corner | RESET: PM, GM, unity, phase crossover | INTEGRATE (worst of the two points): PM, GM, unity |
|---|---|---|
| tt | 98.3 deg, 27.2 dB, 75.1 kHz, 7.10 MHz | 98.9 deg, 27.1 dB, 72.9 kHz |
| ss_cold | 98.4 deg, 27.8 dB, 53.9 kHz, 3.92 GHz | 99.6 deg, 27.7 dB, 52.8 kHz |
| ff_hot | 95.7 deg, 23.8 dB, 93.3 kHz, 6.03 MHz | 96.2 deg, 23.9 dB, 90.3 kHz |

(`signoff run`, extracted OTA and comparator.) The loop gain levels off near −13 dB around 1 MHz
on the extracted OTA (−11.6 dB on the schematic at tt), lower than gm1·(Rz − 1/gm6) ≈ 0.58
(−4.7 dB) predicts; the mirror pole probably takes part of the signal current, which has not been
checked. The phase then crosses −180 deg at 6–7 MHz. At ss_cold the mid-band phase stops at
−175.9 deg and the crossing printed lies in a flat −27.7 dB region above 300 MHz that only the
extracted OTA shows (probably coupling in the extraction), where the models mean little; the
margin is about 28 dB either way. On the schematic at tt the gain margin is 21.7 dB. Doubling Rz
on a scratch copy lowered it to 12.5 dB, so Rz has little room upward. No circuit change.

- **The margin code was checked on a known loop.** On ideal elements (three poles at 1 MHz, DC gain
  2) it gives 67.61 deg at 766.2 kHz and 12.04 dB at 1.732 MHz, against 67.60 deg, 766.4 kHz,
  12.04 dB and 1.732 MHz by hand; doubling the gain moves the margin by 6.02 dB. A positive-feedback
  loop is refused. Where the phase never reaches −180 deg in the sweep, the bench prints −20 log|T|
  at 10 GHz as a lower bound, and fails if |T| is still rising there.
- **A resonance with ota_ac's inductor.** With 1e12 H closing DC, the inductor and C_int resonate at
  23 mHz; the phase jumped 180 deg between two points and a false unity crossing gave 89.7 deg at
  17 mHz. Fix: 1e18 H, whose resonance (23 uHz) lies below the sweep.
- **ngspice's control language.** `{vdd}` is not defined in the control section (v(vdda) is read
  and saved instead), `vi$c#branch` is read as one variable (`vi{$c}#branch`), and a failed `let`
  keeps the previous case's vector, so each loop gain's length is checked and any error quits.

## Offset referred at the corner (benches/offset_mc.sp)

Since R carries its own temperature coefficient (Integrating R and C), `offset_mc` no longer
applies one: k is R8·C_int/T1 as measured. Its old factor used the corner's sheet resistance rather
than the card's rs = 2000, so k moved from 3.02 to 3.00 at ss_cold and from 1.31 to 1.30 at ff_hot
with the change; with C_int at 32 units k is 2.27, 3.43 and 1.48, and the sigma 1.94, 2.93 and
1.33 mV (`signoff sim signoff/invslope.toml offset_mc --corner X --samples 30`, extracted).

The comparator's trip offset Vc enters the code as k·Vc, k = R·C_int/T1. `offset_mc` used
k = 1.9, R8·C_int/T1 at tt, at every corner. It now measures R8 (chord over ±0.8 V) and C_int
(1 kHz) in the same deck, applies the kit model card's temperature coefficients for
res_xhigh_po's body (tc1 = −1.47e-3 − 5e-7·rs, tc2 = 2.7e-6, tnom 25 C), which ngspice drops, and
prints k as `k_rc_t1`. k is 1.90, 2.90 and 1.25 at tt, ss_cold and ff_hot (nominal sample); the
factor for R's coefficient is 1.18 at −40 C and 0.87 at 85 C. The offset sigma over 30 fixed seeds
is 1.51, 2.23 and 1.14 mV (`signoff run`, extracted OTA and comparator). The tt figure moved
from 1.71 to 1.51 mV with k unchanged, because the deck's two new instances change the order of
the mismatch draws, so the 30 samples are a new draw.

## Supply split (benches/adc8_split.sp)

VDDA and VDDD are separate pins with the same range. The decks take the logic's domain from a
parameter `vddd`, which is `vdd` unless a deck sets it: VDDD itself, the clock and reset sources,
the digital pins' bridge thresholds (VDDD/2) and the levels the phase and result bridges drive.
The comparator's buffer sits on VDDA, so its bridge into the logic reads at VDDA/2. The phase
bridges drive the switch drivers, kit inverters on VDDA, at VDDD levels, as the logic's outputs
would.

`adc8_split` converts 1/2 FS at 8 bits with VDDD = 3.6 V − VDDA. `make split` runs it at tt with
VDDA at 1.7 V and at 1.9 V, so VDDD is 1.9 V and 1.7 V (`runs/adc_split.txt`, every leaf
extracted). Both read code 128, with neither UNR nor OVR. A driver input 0.2 V below its own
supply leaves its PMOS at Vsg = 0.2 V, below the kit's hvt threshold, so the phases still switch
cleanly. No row was added, since neither case failed.

## Sign-off runs and CI

`make test` runs the unit tests, then `signoff run` on each configuration in `signoff/`: first the
drawn leaves' configurations of kind analog (bias, C_int, comparator, OTA, resistors, switches),
one after another, then the models configuration `invslope.toml`, each with as many jobs as
`nproc` reports. signoff's time-outs (`minutes`) are wall-clock for each run, so no run may share
a core. `signoff/extract/` and `signoff/sweeps/` hold configurations that `make` uses for other
targets, not sign-off runs.

- Signoff's table for `signoff/invslope.toml` says "met on the schematic" on every row, the drawn
  leaves' rows too. Its notes list the cells that it simulated from SPICE with no layout extracted:
  only the kit's standard cells (the switch drivers, the pin buffers). The run folder's
  `netlists/` holds the six leaves' extracted netlists, and the figures differ from the schematic
  ones (README, Results).
- **Configurations side by side on two cores.** `.ci/run` on a fresh clone under `taskset -c 0,1`
  gave SIGNOFF FAIL after 60 minutes: with the three configurations side by side, nine jobs shared
  two cores, and eight converter rows (adc8_five, adc8_three, adc10_fs, adc_en and model_vs_tr at
  tt) ran out of their minutes. Fix: the configurations run one after another, and the job count
  follows `nproc`. No bench needs the configuration's `patience`.
- **offset_mc as the larger part of CI.** Under signoff's start-up file every DC point of
  offset_mc needed gmin stepping, and the 202 points of its two sweeps took about 40 s a sample
  (4 s without that file); measuring R8 and C_int in the same deck for k added about 60% to each
  sweep point. The 90 samples took 125 core-minutes of a 40-minute CI run on 8 cores. Fix: a
  21-point sweep that checks the single crossing, then nine operating points that bisect the step
  holding it, down to 3.9 uV (the fine sweep's 4 uV); a sample now takes about 10 s. The same
  sample gave −0.3230 mV against −0.3220 mV for the comparator's trip.
- CI times, `.ci/run` in a fresh clone with an empty HOME, each SIGNOFF PASS but where the row says:

  | cores | design | wall time |
  |---|---|---|
  | 8 | before offset_mc's bisection | 40 min 25 s |
  | 8 | as committed | 32 min 28 s |
  | 6 (`taskset -c 2-7`, beside the 2-core run) | as committed | 31 min 54 s |
  | 2 (`taskset -c 0,1`) | as committed | 73 min 46 s |
  | 8 | every leaf drawn (commit 2048b03) | 27 min 16 s |
  | 2 (`taskset -c 0,1`), beside `make mismatch` on the other six | every leaf drawn (commit 2048b03) | 69 min 18 s |
  | 8, `make mismatch` beside it at nice 19 | the AZ reading (commit 7eeee53); the resistors' configuration OPEN | 51 min 25 s |
  | 8 | the converter decks at trtol 7, the charge decks at a 250 ns step limit (commit 54b5ff2); the resistors' configuration OPEN | 32 min 53 s |
  | 2 (`taskset -c 0,1`), beside `make mismatch`, `make split` and `make plots` on the other six | as the line above (commit 088212a) | 77 min 13 s |

  With the AZ reading the runs of one sign-off run summed to about 14,300 s against 7,439 s before
  (the 8-core run's folders, first file to last): two 10-bit AZ readings at every corner added
  about 2,400 s, and a `model_five` run took about 370 s against 130 s (the comparator's load in
  the block decks and the zero half's deck). The fault `integrator_in8_crossed` runs `model_five`
  at its three corners one after another. On 2 cores that would have been about 130 minutes,
  against a target of 100. `make mismatch` run at nice 19 beside that 8-core CI run got too little
  of the machine: its runs ran out of their 20 minutes, and that record was discarded. Sharing
  block runs between the model benches was refused by signoff (Auto-zeroed reading, Failures).

  The cost was cut in the simulator's step control, with every bench, row and fault kept:
  - **Where a converter deck's time goes.** A 400 us stretch of adc8_az at tt (`rusage all`):
    23,605 time points of which 5,210 rejected, 4.7 Newton iterations each, 75% of the time in
    the devices' load. Steps gather at the clock's edges: about 18 of a cycle's 44 fall within the
    two 5 ns ramps, where each PULSE corner is a breakpoint after which ngspice restarts its step
    small.
  - **trtol back to 7 (adopted).** With XSPICE 'A' devices in a circuit ngspice cuts trtol from its
    default 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices"); `set xtrtol=7` in each converter
    deck's control keeps the default. The 'A' devices here are bridges and the control, with no
    analog state. adc8_az at tt took 157 s against 318 s, side by side on the same machine, and
    adc10_az 433 s at tt. Accuracy, adc8_az's `frac_counts` against a run at trtol 1 and reltol
    1e-4 (0.0611 at tt, 0.0104 at ff_hot): 0.0599 and 0.0160 at trtol 1, 0.0605 and −0.0066 at 2,
    0.0547 and 0.0007 at 3, 0.0759 and −0.0338 at 7. The 0.05 counts at 7 are a fifth of the row's
    0.25; trtol 2 and 3 saved only 15–20%.
  - **A clock without breakpoints (rejected).** The clock as a smooth tanh source with the same
    4 ns 10–90% edges took a third of the time (3,364 steps over the same 400 us), but the clock's
    events then fall at whatever step follows the edge: adc8_az's `frac_counts` read −0.011 at tt
    and 0.066 at ff_hot. The PULSE stays.
  - **The charge decks' step limit.** `model_qsw` and `model_qsz` ran their transients at a 50 ns
    step limit; at 250 ns the charges agree within 0.04% (`model_qsw`) and 0.05% (`model_qsz`,
    `model_five` at tt), and `model_qsw` takes 71 s against 105 s.

  With both changes the runs of the 8-core run sum to 8,651 s for the rows (14,300 before) and
  649 s for the faults. On 2 cores the models configuration's rows took 3,958 s and its faults
  522 s, with the same figures as on 8. Two figures moved: at tt the 8-bit trip at 31/32 FS lies
  within 5 ns of the clock edge that counts it (249.495 counts after S_ref at trtol 1, 249.499 at 7), and reads 249
  against 248, so code8_corners and model_agreement read 1 LSB at tt (limits 3 and 1).

  On 2 cores the models configuration's rows took 3791 s and its faults 555 s before the leaves
  were drawn (the longest single run, adc8_five, took 12.1 of its 20 minutes, and adc10_fs 8.8 of
  its 25), and 3622 s and 406 s after.

## Benches

- **tg_ron moved by 1–5% at ss_cold and ff_hot when the switches became the leaf**, with the same
  sizes: S_in 47.33 → 46.90 kohm and S_rst 21.76 → 20.62 kohm at ss_cold, nothing at tt (`signoff
  sim signoff/invslope.toml tg_ron`, schematic, before and after). Cause: under signoff's start-up
  file (`set ngbehavior=hsa`) an instance written `l=0.25` and one written `l={0.25}` fall in
  different bins of the kit's nfet model, whose bins for 0.18–0.25 and 0.25–0.5 um meet there. One 8/0.25 NMOS at −40 C
  carried 3.92 against 4.03 uA; at l = 0.26 the two forms agree, and without hsa both give 4.03 uA.
  The retired gate wrote its sizes as parameters, the leaf and every extracted netlist as numbers.
  Not a circuit change, and no fix: the extracted leaf (numbers) is what the sign-off simulates.
  The same comparison gave equal sum_leak figures at tt and ss_cold (3.097 → 3.105 pA at ff_hot)
  and equal model_rsw switch resistances and lags at tt; C_int moved from 48.11 to 48.04 pF with
  the 28 units (`model_five`, tt, `--schematic`).
- **cmp_delay's buffers and bias blocks had names equal but for case** (XB8 the bias, Xb8 the
  buffer). ngspice names a device by its instance path, so once the bias came from its extracted
  netlist, whose devices are X0, X1, and so on, `m.xb8.x2` was defined twice and the deck stopped
  ("device already exists"). Fix: the buffers are Xbuf8, Xbuf10, Xbuf8t and Xbufb.
- **loop_gain probed the T-switch middle as `xir.m8`**, which moved into the switch leaf. Fix:
  `xir.xsw.m8`, a labelled net of the drawn leaf.

- **The comparator's bias feed counted twice.** `bias_startup`'s supply figure holds the current
  the bias sources into the comparator's IB, and `cmp_delay` added the same feed to the
  comparator's supply, so the block currents summed 0.22 uA over the converter's at tt. Fix:
  `idd_cmp_ua` is the comparator's own supply (1.97 uA at tt against 2.21). The sum is 7.14 uA
  against the converter's 7.16 uA (`adc8_five`, tt, mixed).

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
- **sum_leak still fed the OTA's IB from a fixed 0.25 uA source** after the other block benches
  had moved to the bias block. Seen at a review of the change. Fix: sum_leak places invslope_bias
  as the others do, with the same check that its core runs at the operating point. Leakage into
  SUM at ff_hot 3.100 → 3.097 pA, and 3.101 → 3.098 pA at 1.7 V (`signoff sim
  signoff/invslope.toml sum_leak`, schematic switches and R, extracted OTA).
- **AZ benches.** `adc8_az` and `adc10_az` each convert one AZ reading at a quarter LSB above a
  code centre in the bottom sixteenth of the range (10.25 and 20.25 LSB) and print `err_lsb`, the
  code less the input in LSB, and `frac_counts`, the input half's trip time after its S_ref edge
  less the zero half's, less the input in counts. The trip is the buffered comparator output's
  first rise after each S_ref edge. `adc10_bottom` converts 4.25 LSB at 10 bits without AZ, and
  `adc10_bottom_az` (in `make mismatch` only) the same input with AZ. A larger step limit did not
  pay: `adc8_az` at tt took 310 and 309 s with `.tran` steps of 0.5 and 1 us, two runs side by
  side, against 341 s with the 0.2 us step among six runs, since the clock's edges set the steps;
  frac_counts moved from 0.065 to 0.061 counts. The decks keep 0.2 us; the cost was cut in trtol
  instead (Sign-off runs and CI).
- **The 10-bit bottom under mismatch** (`make mismatch`, 8 seeds at tt, commit 088212a,
  `runs/adc10_mismatch.txt`). Without AZ, 4.25 LSB read 0, 0, 4, 6, 6, 5, 2, 6: two samples fall
  below zero and read 0 with UNR, outside the 4 LSB limit, which is the case the review's C2
  describes. As AZ readings the same samples read 4 but for one 5, with fractions from −0.068 to
  0.046 count; the 5 is the one-count residue of two rounded counts (Z5). The record is not a
  sign-off row: `adc10_bottom`'s row is the nominal part's, at tt.
- **`make mismatch` lost the first 10-bit bench's run logs.** Both 10-bit benches wrote to one
  output folder, which `signoff sim` empties before a run, so the record's per-run lines held only
  the AZ bench's samples. Fix: each bench has a folder of its own (`mismatch10_BENCH`), and the job
  count comes from SIGNOFF_JOBS, so the target can share the machine by core.
