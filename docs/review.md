# invslope — review table

Each finding of the plan's design review (R1–R11) and of a second review of the plan (S1–S3), the
test or run that covers it here, and its result or why it is still open. Figures are from the
schematic netlists (estimated wire loads and junction areas) and name the bench and corner; the
sign-off configuration is `signoff/invslope.toml`, run by `make test`.

## First review (R1–R11)

| # | finding, in brief | covered by | result |
|---|---|---|---|
| R1 | switches near 0.9 V conduct weakly at ss, −40 C, 1.7 V (Ron of MΩ) | switches sized per use (`spice/tg.spice`); project rows `switch_ron` (`tg_ron.ron_max_kohm` ≤ 100 kΩ over each switch's node range) and `switch_ron_sweep` (S_rst over 0.1–1.7 V), every corner; adc8_three at ss_cold | met: worst 47.3 kΩ (the S_in T-switch at ss_cold); S_rst 22.5 kΩ over the whole sweep, Ron·C_int ≈ 1 us; adc8_three at ss_cold exact (8, 128, 248) |
| R2 | 10-bit error from R10's distributed lag and the slower comparator slope | R10 of 32 segments (lag visible); per-mode fixed delays D8, D10 removed in logic; S_REF closes on a falling edge; `adc10_fs` at tt (row `code10_typ`) | met: adc10_fs at tt gives 992 (ideal 992) with D10 = 5; the lag is 1.67 us at tt (R10's Cd ≈ 0.25 pF, over its 0.2 pF budget, see design notes) |
| R3 | swing and gain at ff, 85 C; slope at ss, −40 C | C_int 48 pF; `ota_ac` judges gain at VOUT = VCM and at 0.25 V, every corner; comparator delay at the slow slope (`cmp_delay`); adc8_three at ff_hot and ss_cold | met: gain ≥ 76.8 dB at both output points, every corner; adc8_three exact at ff_hot and ss_cold; comparator delay at 1.1 mV/us 0.51, 0.60, 0.45 us (tt, ss_cold, ff_hot; row cmp_delay8, after three recorded attempts) |
| R4 | input above full scale wrapped to a small code | N+1-bit counter, OVR and clamp; logic bench at 1.05, 1.12, 1.2 FS in both modes; transistor conversion at 1.06 FS (`adc8_ovr`, rows `over_range_flag`, `over_range_code`) | met: logic bench cases pass; adc8_ovr at tt gives OVR = 1, CODE 255 |
| R5 | START with EN low, or EN falling mid-conversion | EN low returns the control to idle and opens all switches but S_rst at once; ENB parks OTA and comparator; logic bench cases; transistor deck `adc_en` (rows `en_sequence`, `en_sequence_done`) | met: logic bench cases pass; adc_en at tt: two DONEs, both codes 128 (ideal 128), 0.46 nA with EN low |
| R6 | a trip at count 0–1 wrapped to full scale | UNR below D, clamp at 0; logic bench with the comparator up 3, 2, 1, 0 cycles before DEINTEGRATE in both modes | met: the eight under-range cases give UNR and CODE 0; a zero input gives 0 without wrap |
| R7 | Cc for phase margin with 48 pF; WAKE too short | Cc 24 pF with a nulling resistor; `ota_ac` phase margin every corner; WAKE 128 cycles; `bias_startup`; `adc_en` (conversion right after WAKE) | met: phase margin ≥ 78.4 deg every corner; bias settles in < 1 us; adc_en's conversion right after WAKE is exact |
| R8 | white noise with a 1 uA tail | tail 1.25 uA; `ota_noise` at tt | met: 5.39 uV (stretch 6 uV met), corner 157 Hz |
| R9 | comparator pair headroom at ss, −40 C, 1.7 V | regular-Vt pair 8/6, tail at 0.24 V there (0.14 V margin, first-cut run outside CI); adc8_three and offset at ss_cold | met at ss_cold: adc8_three exact; the comparator's tail node at 0.25 V there (0.15 V margin); the offset row runs at tt only (a mismatch run at ss_cold is stage 2) |
| R10 | START in DONE or WAKE dropped; host hangs | one START held and run next; BUSY; logic bench cases (START in WAKE, in the DONE cycle, during a conversion) | met: the cases pass; BUSY stays high for a held START |
| R11 | off low-Vt switches at a rail leak into SUM at ff, 85 C | S_in as a T-switch (series TGs, shunt to VCM), lvt PMOS at L = 4 um; project rows `sum_leakage` and `sum_leakage_low_supply` (`sum_leak.leak_sum_pa` ≤ 20 pA on the integrator itself), every corner, at the corner's supply and at 1.7 V | met: 3.1 pA at ff_hot. The crossing ff, 85 C, 1.7 V (VIN at VDDA) leaked 4.6 nA through a single-TG S_in; S_in is now the T-switch of the fix, 3.1 pA there, kept as the row sum_leakage_low_supply |

Not reached by those reads and not run yet: a clock that stops mid-INTEGRATE; VDDA ≠ VDDD. Switch
states before RST_N are covered by the logic bench's reset test (only S_RST closed in reset) and by
the random-state test (S_IN and S_REF never on together from any register contents).

## Second review (S1–S3)

Three cases found by reading the plan and the specification; each was run here as below.

| # | case, in brief | covered by | result |
|---|---|---|---|
| S1 | OVR tested on the raw count (code + latency): inputs at codes 2^N−2 and 2^N−1 read OVR, and at 10 bits codes from about 1020 up were lost | OVR and the clamp test count − D; the no-trip time-out is 2^N·9/8 + D; logic bench cases at codes 2^N−2, 2^N−1 (no flag) and 2^N (OVR) in both modes | held for the plan; fixed in `rtl/invslope_ctrl.sv`; the six cases pass (`logic_tb`) |
| S2 | the drawn OTA's kind-analog configuration with one row would let the extracted phase margin or noise miss unseen | the OTA is not drawn yet; the rule stands in the `layout-ota` row of `signoff/pending`: its configuration carries the gain, phase-margin and noise rows with the locked limits and corners, on the extracted netlist | held for the plan; not built yet (stage 2) |
| S3 | START in the same cycle as EN rising either skipped WAKE or was lost | WAKE always follows EN rising; a START at that edge is held with its MODE and run after WAKE; logic bench case (checks 256 cycles of WAKE + RESET and the held 10-bit MODE); transistor deck `adc_en` starts with this sequence | held for the plan; fixed; passes in `logic_tb` and `adc_en` at tt |
