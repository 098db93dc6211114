Design review table
===================

Each finding of the plan's design review (R1–R11), of the second reading of the plan (S1–S3), of
the review of the first whole converter (L1–L4), of the review of the plan for the drawn core
(D1–D5), of the review of the signed-off converter (B1–B8), of the review of the plan for the
other leaves (P1–P5), of the review of the figures made true (C1–C7) and of the review of the plan
for stage 5 (Z1–Z5) is listed with its failing case, its severity, the fix or the reason for none,
and the test or run that covers it. The sign-off configurations are ``signoff/invslope.toml`` (kind models, every
locked row) and one configuration of kind analog for each drawn leaf (``invslope_ota``,
``invslope_cmp``, ``invslope_bias``, ``invslope_sw``, ``invslope_rint``, ``invslope_cint``), all run by
``make test``. Figures name their bench and corner (tt, ss_cold, ff_hot in that
order) and say whether the netlist is the schematic or the extracted layout.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - covered by, and result
   * - R1
     - ss, −40 C, 1.7 V, 1/32 FS: S_in and S_rst near 0.9 V conduct weakly (Ron of MΩ); S_in's Ron adds to R8 and RESET leaves charge on C_int
     - serious
     - switches sized per use (lvt PMOS, wide NMOS) for Ron ≤ 100 kΩ at the slow-cold corner
     - project rows ``switch_ron`` and ``switch_ron_sweep`` (``tg_ron``), every corner; ``adc8_three`` at ss_cold. Met: worst 47.3 kΩ (the S_in T-switch at ss_cold), schematic; adc8_three at ss_cold gives 8, 128, 248 (exact), extracted OTA and comparator
   * - R2
     - tt, 10-bit, 31/32 FS: R10's distributed lag and the slower comparator slope give 4–5 LSB against the 4 LSB row
     - serious
     - R10 of 32 segments; per-mode fixed delays D8, D10 removed in logic; S_ref closes on a falling edge
     - ``adc10_fs`` at tt (row ``code10_typ``). Met: code 992 (exact) with D10 = 8, derived from block figures (B3, P1), extracted OTA and comparator. With the strips' sidewall R10's distributed capacitance is about 0.74 pF and its lag 5.03 us at tt (design notes)
   * - R3
     - ff, 85 C: low R·C and R's dropped temperature coefficient push VOUT to 0.16 V, where stage 2 leaves saturation; ss, −40 C: a slower run-down slope than the comparator budget assumed
     - serious
     - C_int 48 pF, swing 0.42 V, VOUT ≥ 0.25 V; OTA gain judged at VOUT = 0.25 V; comparator delay budgeted at each corner's slope
     - ``ota_ac`` at both output points and ``cmp_delay`` at 1.1 mV/us, every corner; ``adc8_three`` at ff_hot and ss_cold. Met: gain ≥ 74.2 dB, comparator delay 0.55, 0.66, 0.48 us, extracted
   * - R4
     - input 1.0–1.12 FS: the count wraps to a small code and OVR stays 0
     - serious
     - N+1-bit counter, OVR and a clamp to 2^N−1
     - logic bench at 1.05, 1.12, 1.2 FS in both modes; ``adc8_ovr`` at tt (rows ``over_range_flag``, ``over_range_code``). Met: OVR = 1, CODE 255
   * - R5
     - START with EN low, or EN falling mid-conversion: a conversion runs with no bias and the comparator's output floats
     - serious
     - EN low returns the control to idle; ENB parks the OTA and the comparator
     - logic bench cases; ``adc_en`` at tt (rows ``en_sequence``, ``en_sequence_done``). Met: two DONEs, both codes 128 (ideal 128), extracted OTA and comparator
   * - R6
     - an input near zero trips at count 0–1 and the subtraction wraps to full scale
     - serious
     - UNR below D, clamp at 0
     - logic bench with the comparator rising 3, 2, 1, 0 cycles before DEINTEGRATE in both modes. Met: the eight cases give UNR and CODE 0
   * - R7
     - 48 pF load: phase margin ≥ 65° needs Cc ≈ 25–35 pF; WAKE of 64 us is shorter than start-up plus Cc slewing
     - serious
     - Cc 24 pF with a nulling resistor, stage 2 at 2.8 uA; WAKE 128 cycles
     - ``ota_ac`` every corner; ``bias_startup``; ``adc_en``. Met: phase margin ≥ 78.3 deg extracted; bias settles within 0.75 us
   * - R8
     - tt: a 1.0 uA tail leaves 5.5–6.2 uV of white noise, so the 6 uV stretch is at risk
     - minor
     - tail 1.25 uA; noise budgeted at 6.8 uV against 10
     - ``ota_noise`` at tt. Met: 5.39 uV rms (stretch 6 uV met), 1/f corner 156 Hz, extracted, estimated from .noise
   * - R9
     - ss, −40 C, 1.7 V: the comparator's NMOS pair at 0.9 V may push its tail out of saturation
     - minor
     - comparator headroom ≥ 50 mV; regular-Vt pair with Vdsat ≈ 0.1 V tails
     - ``offset_mc`` with 30 fixed-seed samples at ss_cold and ff_hot (project row ``offset_sigma_corners``) beside the locked row at tt; ``adc8_three`` at ss_cold. Met: sigma 1.51, 2.23, 1.14 mV (tt, ss_cold, ff_hot) with k = R8·C_int/T1 at each corner (B2), extracted; the tail node sits 0.15 V above Vdsat at ss_cold
   * - R10
     - START in the DONE cycle or in WAKE is dropped and a host waiting for DONE hangs
     - minor
     - one START held and run next; BUSY output
     - logic bench (START in WAKE, in the DONE cycle, during a conversion). Met
   * - R11
     - ff, 85 C, 1.9 V: an off low-Vt switch with one terminal at a rail leaks nA through R into SUM
     - serious
     - S_in as a T-switch (series TGs, shunt to VCM); lvt PMOS at L = 4 um
     - project rows ``sum_leakage`` and ``sum_leakage_low_supply`` (``sum_leak`` on the integrator), every corner. Met: 3.1 pA at ff_hot; the crossing ff, 85 C, 1.7 V leaked 4.6 nA through a single TG and is kept as the second row

Cases not reached by those reads: a clock that stops mid-INTEGRATE and VDDA different from VDDD
have not been run. Switch states before RST_N are covered by the logic bench's reset test (only
S_RST closed in reset) and by its random-state test (S_IN and S_REF never on together from any
register contents).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - covered by, and result
   * - S1
     - OVR tested on the raw count: inputs at codes 2^N−2 and 2^N−1 read OVR, and at 10 bits codes from about 1020 up were lost
     - serious
     - OVR and the clamp test count − D; the no-trip time-out is 2^N·9/8 + D
     - logic bench at codes 2^N−2, 2^N−1 (no flag) and 2^N (OVR) in both modes. Met. The planted fault ``ovr_raw_count`` puts the slip back on a copy of the RTL and is caught by ``logic_bench`` (six failures)
   * - S2
     - a drawn OTA held to one extracted row lets the extracted phase margin or noise miss unseen
     - serious
     - rows 3 and 4 judged on the extracted OTA; its kind-analog configuration carries the gain, phase-margin and noise rows
     - ``signoff/invslope_ota.toml`` holds ``ota_dc_gain``, ``ota_phase_margin`` (every corner), ``ota_noise`` and ``ota_flicker_corner`` (tt) on the extracted OTA, and ``signoff/invslope.toml`` has the OTA's ``layout`` key. Met: gain 84.0, 83.9, 74.2 dB, phase margin 80.5, 82.4, 78.3 deg, noise 5.39 uV and corner 156 Hz at tt, extracted; both configurations give SIGNOFF PASS
   * - S3
     - START at the same edge as EN rising either skipped WAKE or was lost
     - serious
     - WAKE always follows EN rising; that START is held with its MODE
     - logic bench case; ``adc_en`` starts with this sequence. Met

Review of the first whole converter
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - covered by, and result
   * - L1
     - Rlev was res_xhigh_po: ngspice drops its temperature coefficient, so no corner moves it by +17% / −15%, and its body can settle at a false operating point
     - minor
     - Rlev as six res_high_po segments (coefficient modelled)
     - a scratch follower deck (schematic, no mismatch): systematic offset 0.043 / 0.047 / 0.097 mV against 0.6 mV; the old resistor gave a false operating point at ff_hot (XD at −1.4e9 V). ``ota_ac`` and ``offset_mc`` now run the new resistor at every corner
   * - L2
     - the OTA's current came from runs outside CI
     - minor
     - each block's current printed by a sign-off bench at every corner
     - ``ota_ac`` (idd_ota_ua, project row ``ota_current`` ≤ 4.5 uA at tt), ``cmp_delay`` (idd_cmp_ua), ``bias_startup`` (idd_bias_ua). Met: OTA 4.44 uA at tt, extracted
   * - L3
     - no ``.noise`` figure contains R8 or R10, whose 4kTR is three times the OTA's noise
     - minor
     - the converter's noise stated as the OTA's estimate plus 4kTR over 1/(2·T1)
     - the datasheet, section Noise: 18.9 uV rms in each mode, computed and labelled so
   * - L4
     - block files opened with long narratives and some comments sent the reader to the plan
     - minor
     - narratives moved into the design notes; short reasons beside the devices
     - every ``spice/*.spice`` file now starts at its ``.subckt`` line; the touched benches keep only their title line on top

Review of the plan for the drawn core
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - covered by, and result
   * - D1
     - the OTA's kind-analog configuration listed the bias and C_int, which are not drawn, so every row there failed; left out, ngspice could not find them
     - serious
     - list only drawn blocks; block benches include the blocks that stay schematic
     - ``signoff/invslope_ota.toml`` lists the OTA and the comparator, ``signoff/invslope_cmp.toml`` the comparator; ``ota_ac``, ``ota_noise`` and ``cmp_delay`` include ``spice/bias.spice`` (and ``spice/cint.spice``), which the models configuration drops. Both analog configurations pass
   * - D2
     - with the OTA's layout key set, the fault ``ota_no_rz`` patches a schematic that no bench simulates, so it is not caught
     - serious
     - circuit faults patch blocks that stay schematic
     - ``ota_no_rz`` is removed; ``bias_startup_on_nb`` patches ``spice/bias.spice`` (the start-up pull-down on NB instead of PB) and is caught by ``bias_startup_current`` (243 nA to 0.002 nA at tt, one run before it was committed); the layout fault ``ota_layout_z_via`` patches the OTA's layout script
   * - D3
     - Cc as two 77.4 um MIM squares: the generator clamps a unit to 30 × 30 um, LVS fails on size and the small Cc loses the phase margin
     - serious
     - Cc as equal units ≤ 30 um in schematic and layout; metal 4 for the top plate
     - Cc is 14 units of 30 × 28.3 um (24.0 pF) in both; LVS matches (58 devices, 7 ports); phase margin 78.3 (ff_hot, worst) deg extracted
   * - D4
     - the model bench and long configurations run one after another push CI over 30 minutes
     - minor
     - the model's own row on a model-only bench; configurations side by side; CI timed
     - ``make test`` runs the three configurations side by side; the model's own row ``model_code8`` is on ``model_five`` (block runs and the model, no transistor conversion), which the circuit fault ``tg_pmos_regular`` reruns at three corners. CI (``.ci/run`` in a fresh clone) took 22 min 33 s on 8 cores
   * - D5
     - the stock flow reports power only at its slow and fast corners with a default toggle rate
     - minor
     - an OpenSTA step after the flow with the typical library and a conversion's activity
     - ``flow/flow.sh`` (bench ``logic_flow``) ends with its own OpenSTA step: typical library, the routed design and its parasitics, the VCD of a gate-level Icarus run of one 8-bit and one 10-bit conversion; a pin without activity from the VCD stops it. ``logic_power`` 3.19 uW at the time, 3.18 uW with the clock gate (stretch bar 3.6 uW)

Review of the signed-off converter
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - covered by, and result
   * - B1
     - EN low with CLK running: every register of the control still clocked, 2.75 uW of logic (1.5 uA at 1.8 V) against a standby figure that read VDDA alone
     - serious
     - the kit's latch clock gate (sky130_fd_sc_hd__dlclkp_1) in the RTL, enabled by EN, BUSY, awake, a held START, not IDLE or the reset synchroniser not released; the flow's power step also on 1000 cycles with EN low
     - project row ``standby_power`` (``logic_flow``, typical library, routed): 2.746 uW before the gate, 0.027 uW after (limit 0.2 uW); the datasheet's standby current is VDDA's plus that power / 1.8 V. The logic bench checks that the clock stops after EN falls and that WAKE follows EN rising
   * - B2
     - ``offset_mc`` referred the comparator with a fixed k = 1.9 (R·C/T1 at tt), so the corner sigmas were not input-referred
     - moderate
     - R8 and C_int measured in the same deck at its corner, R's temperature coefficient from the kit's model card applied (ngspice drops it), k printed as ``k_rc_t1`` and used
     - ``offset_sigma`` and ``offset_sigma_corners`` (30 fixed seeds, extracted OTA and comparator): k = 1.90, 2.90, 1.25; sigma 1.51, 2.23, 1.14 mV (limit 3)
   * - B3
     - 10 bits converted on transistors at one input and in the model only at tt; D10 set from the run that checks it
     - serious
     - the model converts 1/32, 1/2 and 31/32 FS at 10 bits at every corner; D8 and D10 derived from block figures (2 + comparator delay at the mode's run-down slope + R's lag, rounded); a second 10-bit transistor input at 1/32 FS
     - project rows ``model_code10`` (``model_five``, every corner, limit 4 LSB): 0, 2, 2 LSB; ``code10_low`` (``adc10_low``, tt, mixed): code 32, 0 LSB; locked ``code10_typ``: code 992, 0 LSB. D8 = 2 + 0.54 + 0.31 = 2.85 → 3, D10 = 2 + 0.59 + 5.03 = 7.62 → 8 (design notes, Fixed delays)
   * - B4
     - the comparator's bias feed counted twice in the block-current table (0.22 uA "not traced")
     - minor
     - ``cmp_delay``'s ``idd_cmp_ua`` is the comparator's own supply; the feed stays in the bias's figure
     - datasheet, block currents: the sum 7.14 uA against the converter's 7.16 uA at tt (``adc8_five``, mixed)
   * - B5
     - stability judged only with C_int to a fixed source; in RESET and WAKE the OTA is a follower through S_rst, where the nulling resistor flattens the loop gain and the gain margin is at risk
     - moderate
     - ``loop_gain``: the integrator as built, broken at the OTA's output, Tian's two injections, RESET and INTEGRATE (VOUT at VCM and 0.25 V)
     - project rows ``loop_pm_reset``, ``loop_gm_reset``, ``loop_pm_integrate``, ``loop_gm_integrate`` at every corner (60 deg, 10 dB): RESET 98.3, 98.4, 95.7 deg and 27.2, 27.8, 23.8 dB; INTEGRATE 98.9, 99.6, 96.2 deg and 27.1, 27.7, 23.9 dB (extracted OTA and comparator). The loop gain levels off near −13 dB at 1 MHz, not at about 0.5; no circuit change
   * - B6
     - ``model_vs_tr`` at its 1 LSB limit at ff_hot: the model tripped about half a count before the transistors
     - minor
     - a trip trace in ``model_vs_tr``; the charge onto C_int at the S_in edges, measured by a block run (``model_qsw``), added to the model
     - the trace put the comparator's share within 0.01 count and the rest on C_int around the end of INTEGRATE (design notes, Real-number model); after the term the trip differences are −0.07 to −0.15 at tt, −0.01 to −0.20 at ss_cold and −0.03 to −0.10 at ff_hot (model minus transistors) counts; ``model_agreement`` 0, 1, 0 LSB
   * - B7
     - C_int as four 77.4 um MIM squares cannot be drawn (the generator stops at 30 um)
     - minor
     - 28 units of 30 × 28.3 um, separate instances, drawn in ``layout/invslope_cint.tcl`` with the columns strapped on metal 4
     - ``cint_cap`` (schematic): 48.04, 53.91, 42.47 pF; the project row ``cint_swing`` (``invslope_cint.toml``, extracted) at least 42.38 pF, the value that keeps VOUT at or above 0.25 V at ff, 85 C with R low and its 85 C factor: met, 50.23, 56.10, 44.67 pF, of which about 2.18 pF is metal 4 over the top plates that Magic counts and silicon shields (42.48 pF at ff_hot without it; design notes, Layout). Rerun at ff_hot on the schematic before drawing (``signoff sim ... --schematic``, four squares against 28 units): ``ota_ac`` 74.23 dB and 78.30 against 78.40 deg; ``adc8_three`` codes 8, 128, 248 both, VOUT at the end of INTEGRATE at 31/32 FS 0.375 against 0.372 V
   * - B8
     - one sample of the converter under mismatch voided by a res_xhigh_po overflow at the operating point
     - minor
     - a ``.nodeset`` on SUM, N8 and N10 at VCM in ``benches/adc_common.inc``, tried once
     - on that record's netlist (commit f8ffbf2, same seed; ``signoff sim signoff/sweeps/adc8_mismatch.toml adc8_three --corner tt --samples 3``) sample 3 printed the overflow without it and, with it, reached its operating point cleanly and converted 7, 127, 248 (in order, 1 LSB). ``make mismatch`` on the extracted leaves: all 8 samples ran, in order and within 1 LSB (``runs/adc8_mismatch.txt``; new draws, since the drawn leaves changed the instance list). No listed miss remains

Review of the plan for the other leaves
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - covered by, and result
   * - P1
     - res_xhigh_po's combined model carries only its area capacitance, so R10's lag was 1.7 us simulated against about 5 us in silicon, and a D10 set from it would leave 10-bit codes about 4 counts high
     - serious
     - each strip's sidewall, 2(l + 2·2.08 + w) at the kit's 50.4 aF/um, scaled by the kit's poly-over-field corner factor, half at each end, in ``spice/rint.spice``; D8 and D10 derived with it
     - ``model_rsw`` (in ``model_five``): R10's lag 5.03, 6.88, 3.46 us (high at ss_cold, low at ff_hot), R8's 0.31 us at tt (1.67 and 0.10 us before); D10 = 8; ``adc10_fs`` 992 and ``adc10_low`` 32 at tt (993 and 32 with every leaf extracted). Drawn: the simulated netlist is signoff extract's with the same sidewall added by ``scripts/rint_netlist.tcl`` (``tests/test_rint_netlist.py``); R10's lag 5.10, 6.96, 3.52 us and R8's 0.305 us at tt (``rint_lag``, ``invslope_rint.toml``, extracted), D8 and D10 unchanged (3, 8); rows ``rint_lag10`` (2.5–7.5 us, every corner) and ``rint_lag10_d10`` (4.91–5.90 us at tt, where D10 stays 8): met
   * - P2
     - drawing a leaf makes its circuit fault patch a schematic no simulation reads; retiring ``spice/tg.spice`` leaves ``tg_pmos_regular`` a patch that cannot apply
     - serious
     - retire each leaf's fault with its layout key; the circuit faults move to the parents
     - ``bias_startup_on_nb`` went in the commit that set the bias's ``layout`` key, ``tg_pmos_regular`` with ``spice/tg.spice``. The two circuit faults are in the parents: ``integrator_in8_crossed`` (S_in8's controls crossed where the integrator wires the switch leaf), caught by ``model_code8`` (247 LSB at tt on a patched copy before it was committed), and ``adc_cmp_inputs_crossed`` (the comparator's inputs crossed), caught by ``over_range_code`` (code 0 with UNR). In the sign-off run on every leaf extracted (``make test``, 8 cores) ``integrator_in8_crossed`` gives 244–246 LSB at the three corners and ``adc_cmp_inputs_crossed`` code 0 at tt; the layout fault ``ota_layout_z_via`` stays in the OTA's script (44.1–51.0 deg against 60)
   * - P3
     - a clock gated by EN alone never gives the edge that clears the state: BUSY stays high and WAKE is skipped at the next EN rise
     - serious
     - the gate's enable is EN or BUSY or awake or a held START or not IDLE (and the reset synchroniser not released)
     - ``logic_bench`` (``logic_tb``): the R5 and S3 cases pass unchanged, 0 failures of 823 checks; removing awake from the enable on a scratch copy gave 3 failures
   * - P4
     - seven configurations side by side on two cores: signoff's wall-clock time-outs ran out, SIGNOFF FAIL after 60 minutes
     - serious
     - job counts from ``nproc``; the drawn blocks' configurations one after another, then the models configuration on every core; ``make test`` timed on two cores
     - ``make test`` (``Makefile``): SIGNOFF PASS in 32 min 28 s on 8 cores and 73 min 46 s under ``taskset -c 0,1`` (2 cores), a fresh clone each; offset_mc now bisects its trip, about six times faster (design notes, Sign-off runs and CI)
   * - P5
     - a loop-gain bench of INTEGRATE with C_int as the only feedback has no DC operating point
     - moderate
     - DC closed by a large inductor, VOUT at VCM and at 0.25 V
     - ``loop_gain``: the inductor is 1e18 H, because with ``ota_ac``'s 1e12 H it resonated with C_int at 23 mHz and gave a false unity crossing (89.7 deg at 17 mHz)

Review of the figures made true (stage 4a landed)
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - covered by, and result
   * - C1
     - R's temperature coefficient reached only ``offset_mc``'s k; every converter, model and loop run kept room-temperature R
     - serious
     - the lock's ``xhigh_tc`` scales every strip's length through the cell's parameter ``tc`` (default 1, so the cell's own netlist matches its layout), in ``spice/rint.spice`` and in the drawn netlist that ``scripts/rint_netlist.tcl`` writes; ``offset_mc`` drops its own factor; D8, D10 and the rows rerun
     - ``rint_tc`` (``invslope_rint.toml``): R8 10.104, 13.686, 7.436 MΩ against the card's 10.104, 13.686, 7.436 MΩ at 27, −40, 85 C, extracted and schematic alike; LVS matches, and fails with the length 1.1 times the drawn one. R10's lag 5.07, 8.48, 2.94 us (5.10, 6.96, 3.52 before). D8 2.85, 3.17, 2.65 and D10 7.66, 11.14, 5.47 counts at tt, ss_cold, ff_hot by the same sum (the RTL keeps 3 and 8, derived at tt). ``model_code10`` 0, 3, 3 LSB (0, 2, 2 before), ``model_agreement`` 0, 0, 0 LSB, ``code8_corners`` codes unchanged, with C_int of 28 units. ``rint_lag10`` is missed at ss_cold (8.48 us against 7.5 us) and stands in ``signoff/pending``
   * - C2
     - the bottom of the 10-bit range: a run-down shorter than a few lags misses part of R's lag, and a negative net offset cannot be measured
     - serious
     - the AZ reading (stage 5a)
     - see Z1–Z5 below and ``adc10_az``, ``adc10_bottom``; under mismatch (``make mismatch``, 8 seeds at tt, commit 088212a) 4.25 LSB at 10 bits read 0 to 6 without AZ, two samples 0 with UNR, and 4 or 5 as AZ readings
   * - C3
     - ``model_qsw`` and ``model_rsw`` drove integrators with no comparator on VOUT and SUM
     - minor
     - each integrator's VOUT and SUM loaded by the comparator, its bias feed and its buffer, as in ``loop_gain``
     - the model's charges, lags and switch resistances come from those benches (``model_five``); with the load, ``model_agreement`` 0, 0, 0 LSB (1, 0, 0 LSB at commit 54b5ff2, where the transistors' trip at 31/32 FS at tt lies within 5 ns of its clock edge) and ``model_code8`` 0, 1, 0 LSB (``make test``, extracted)
   * - C4
     - the model's defaults were typed by hand from tt block runs
     - minor
     - ``scripts/model_defaults.py`` writes ``model/invslope_model_defaults.svh`` from a tt ``model_five`` log, whose first line names the script and the run
     - ``tests/test_model_defaults.py`` reruns it on ``tests/cases/model_five_tt.log`` and compares; a missing, doubled, unknown or non-numeric value, or a log not at tt, fails
   * - C5
     - ``spice/rint.spice``'s joint capacitors were typed by a script that was not committed
     - minor
     - the capacitors left the file with the drawing; its 40 strips are kept by hand
     - the drawn netlist's sidewall is written by the committed ``scripts/rint_netlist.tcl`` (``tests/test_rint_netlist.py``)
   * - C6
     - ``loop_gain``, ``model_qsw`` and ``model_rsw`` each held a copy of the integrator's wiring
     - minor
     - ``model_qsw`` and ``model_rsw`` place ``invslope_integrator`` itself; ``loop_gain`` keeps its copy for the probe's split
     - ``tests/test_wiring_copies.py`` compares ``loop_gain``'s copy device by device with ``spice/integrator.spice``, OA taken as part of VOUT, and fails on a changed size, a swapped node, another model, a dropped ``tc``, a deleted line or the probe bypassed
   * - C7
     - WAKE and RESET of 128 cycles each have no derivation, and the comparator is on through RESET and INTEGRATE
     - moderate
     - stage 5b
     - not yet built

Review of the plan for stage 5
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - covered by, and result
   * - Z1
     - N10 floats through every 8-bit conversion and N8 through every 10-bit one, which a shorter WAKE and RESET would expose
     - serious
     - hold N8 and N10 at VCM in WAKE and RESET (stage 5b); RESET stays 128 cycles here
     - not yet built
   * - Z2
     - a pedestal gate with an lvt PMOS sits at Vsg = 0 when off and leaks into R
     - serious
     - S_ped8 and S_ped10 are regular-Vt PMOS (1/0.5)
     - ``sum_leak`` with both gates off: 0.006, 0.006, 5.3 pA at each corner's supply and 0.007, 0.006, 5.3 pA at 1.7 V (limit 20), extracted leaf; the gate alone leaks 0.015 pA at ff, 85 C
   * - Z3
     - a zero half fed through the T-switch's shunt sees 0.4–1.8 MΩ and other edges than the input half
     - moderate
     - a zero switch from VCM to each T-switch's middle, a copy of the VIN-side half, with the VIN-side and R-side halves on controls of their own; ``model_qsw`` measures the zero half's charge
     - ``tg_ron``: zero switch with the R-side half 10.1, 64.3, 4.8 kΩ over 0.85–0.95 V (limit 100); ``model_qsz`` (the zero half's own deck): Q_ZEND8 −23.8 fC and Q_ZEND10 −5.8 fC at tt, against −28.4 and −7.5 fC for the input half at 0.925 V (``model_qsw``), extracted; ``adc8_az`` and ``adc10_az`` (Z5)
   * - Z4
     - the ×4 range leaves S_in8's Ron, N8's float and the R10:R8 match in the code
     - serious
     - stage 5c
     - not yet built
   * - Z5
     - the difference of two rounded counts errs by up to one count
     - moderate
     - the residue is stated (datasheet); the cancellation is judged in fractional counts at inputs a quarter LSB from a code centre
     - ``adc8_az`` at 10.25 LSB: code 10 and frac_counts 0.076, 0.034, −0.034 at tt, ss_cold, ff_hot; ``adc10_az`` at 20.25 LSB: code 20 and frac_counts 0.015, −0.047, 0.038 (``make test`` of commit 54b5ff2, extracted; about 0.05 count of each is the simulator's step control, design notes, Sign-off runs and CI); rows ``code8_az``, ``code10_az`` (±1 LSB), ``frac8_az``, ``frac10_az`` (±0.25 count) met; ``adc10_bottom`` without AZ at 4.25 LSB: code 4 at tt. The model's AZ readings: ``model_az`` 0, 1, 0 LSB
