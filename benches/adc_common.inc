* Common part of the whole-converter decks (every adc*.sp and demo.sp).
* The deck that includes this defines the sources vin_s, en_s, start_s and mode_s.
* Sources reach the IP through real impedance: VIN, VREFN, VCM through 1 kohm; CLK and the other
* digital pins through 50 ohm with 5 ns edges.
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/adc.spice

* Each deck's control sets xtrtol=7. ngspice cuts the truncation tolerance trtol from 7 to 1 when a
* circuit holds XSPICE 'A' devices; here they are bridges and the control, with no analog state of
* their own, and at trtol 1 a deck took twice the time. Against a run at trtol 1 and reltol 1e-4,
* adc8_az's frac_counts moved by 0.015 (tt) and 0.044 counts (ff_hot) at 7, and by 0.001 and 0.006 at 1.

* The control, compiled by 'make cosim' from rtl/invslope_ctrl.sv (one Icarus instance per deck).
.model invslope_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/invslope_cosim.vvp"]

* Supplies: analog current is read through Vdda. The logic's domain (VDDD, the digital pins, the
* bridges) follows vddd, which is vdd unless a deck sets its own after this include (the last .param
* wins).
.param vddd = {vdd}
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}

* Bench reference levels: VCM = 0.9 V, VREFN = VCM - 0.8 V.
Vvcm   vcm_s   0 0.9
Rvcm   vcm_s   VCM 1k
Vvrefn vrefn_s 0 0.1
Rvrefn vrefn_s VREFN 1k
Rvin   vin_s   VIN 1k

* 1 MHz clock, 5 ns edges, through 50 ohm; rising edges at 0.5 us + k us.
Vclk   clk_s 0 PULSE(0 {vddd} 0.5u 5n 5n 495n 1u)
Rclk   clk_s CLK 50
* Reset low for the first 2 us.
Vrst   rst_s 0 PWL(0 0 2u 0 2.005u {vddd})
Rrst   rst_s RST_N 50
Ren    en_s    EN    50
Rstart start_s START 50
Rmode  mode_s  MODE  50

* AZ is low unless a deck sets .param az = 1 after this include.
.param az = 0
Vaz    az_s    0 {az*vddd}
Raz    az_s    AZ    50

XDUT VDDA 0 VDDD 0 VIN VCM VREFN CLK RST_N EN START MODE AZ
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done busy ovr unr invslope_adc

* SUM and the resistor lines have no DC path at the operating point but switch leakage, and a
* Newton step far off once overflowed a res_xhigh_po body's expression under mismatch, so they
* start from VCM.
.nodeset v(xdut.sum)=0.9 v(xdut.xi.n8)=0.9 v(xdut.xi.n10)=0.9

* Bench read-out of the result bits (instrumentation, outside the IP).
Bcode code 0 V = 512*(v(c9)>0.9) + 256*(v(c8)>0.9) + 128*(v(c7)>0.9) + 64*(v(c6)>0.9)
+ + 32*(v(c5)>0.9) + 16*(v(c4)>0.9) + 8*(v(c3)>0.9) + 4*(v(c2)>0.9) + 2*(v(c1)>0.9) + (v(c0)>0.9)
