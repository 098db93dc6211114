# invslope — a dual-slope integrating ADC on SKY130

invslope is a dual-slope integrating ADC IP for the slow housekeeping inputs (battery, thermistor,
bridge sensors) of a battery-powered microcontroller, on SKY130 (sky130A). From a 1 MHz clock it
converts at 8 bits at about 1.5 kS/s or 10 bits at about 430 S/s (MODE pin), drawing at most 12 uA
from 1.8 V with its logic. Input span: 0 to 0.8 V above a 0.9 V common mode, against a reference
0.8 V below it.

Its technique: the integrator OTA's PMOS input pair is sized for flicker. A conversion integrates
for hundreds of microseconds, so the pair's 1/f noise lands in the code; W·L is chosen so the 1/f
corner of the OTA's input noise sits below the conversion's noise bandwidth, 1/(2·1024 us) = 488 Hz,
and the `ota_noise` bench shows that corner from `.noise`. The pair is lvt PMOS, W/L = 200/5 um
(1000 um² each), in weak inversion at 0.625 uA; its corner is about 120 Hz (see the table).

Hand-written SPICE on the kit's devices (`spice/`), SystemVerilog control (`rtl/`), plain ngspice
decks (`benches/`). Design notes and failures: `docs/design-notes.md`; the design review table:
`docs/review.md`.

## Block diagram

```
 VIN   ──[S_in8 ]──┐               ┌──[S_in10 ]── VIN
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
 CTRL (rtl/invslope_ctrl.sv) ◄── CMP_OUT; phases ──► kit inverters on VDDA ──► switches;
      CODE[9:0], DONE, BUSY, OVR, UNR
```

Files: `spice/bias.spice`, `ota.spice`, `cmp.spice`, `tg.spice`, `rint.spice`, `cint.spice` (leaf
cells, one subcircuit each); `spice/integrator.spice` and `spice/adc.spice` (parents, included by
the decks); `rtl/invslope_ctrl.sv` (control), `tb/` (its bench and the co-simulation wrapper).

## Results

RESULTS_TABLE

## Set-up

The project needs, on the machine: ngspice 45 with d_cosim (Icarus), Icarus Verilog, Yosys, the
SKY130 kit in `$PDK_ROOT`, Python 3 with numpy and pytest, and **`signoff`**, the project's sign-off
tool. Only a `signoff run` whose last line reads **SIGNOFF PASS** is signed off; SIGNOFF OPEN means
that every failure stands on the pending list (`signoff/pending`), which `make test` prints.

    make demo    # one 8-bit conversion on transistors at typical (tt); prints its code
    make test    # unit tests, then 'signoff run' on every configuration in signoff/, then the pending list

`.ci/run` installs what the tests use and calls `make test`.

While designing, one bench at one corner: `signoff sim signoff/invslope.toml BENCH --corner tt`.

## Conversion and fixed delays

RESET 128 cycles, INTEGRATE 2^N, DEINTEGRATE to the comparator's trip (at most 2^N·9/8 + D),
DONE 1; WAKE (128 cycles) follows EN rising. Code = raw count − D, with one fixed delay D per mode,
a design constant never trimmed per part: D8 = 3, D10 = 5 counts (2 for the synchroniser and the
counting convention, plus the comparator delay at the mode's run-down slope and the resistor lag
R·Cd/6, rounded). They were set from the transistor runs at typical (`rtl/invslope_ctrl.sv` names
the runs). OVR: count − D ≥ 2^N or no trip; UNR: a trip seen at a raw count below D. Every offset is
untrimmed.
