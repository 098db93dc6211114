.subckt invslope_adc VDDA VSSA VDDD VSSD VIN VCM VREFN CLK RST_N EN START MODE
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE BUSY OVR UNR

* ---- analog enable: EN pin -> inverters on VDDA (ENB_A parks OTA and comparator) ----
XenA  EN    VSSA VSSA VDDA VDDA ENB_A sky130_fd_sc_hd__inv_1
XenB  ENB_A VSSA VSSA VDDA VDDA EN_A  sky130_fd_sc_hd__inv_1

* ---- bias ----
XB VDDA VSSA EN_A ENB_A IB_OTA IB_CMP invslope_bias

* ---- integrator ----
* zero and pedestal switches off, each R-side half on its S_in's drive
XI VDDA VSSA VIN VREFN VCM IB_OTA ENB_A VOUT SUM
+ IN8 IN8B IN8 IN8B VSSA VDDA REF8 REF8B VDDA
+ IN10 IN10B IN10 IN10B VSSA VDDA REF10 REF10B VDDA RST RSTB invslope_integrator

* ---- comparator: VOUT against SUM, output buffered on VDDA ----
XK VDDA VSSA VOUT SUM CMP_OUT IB_CMP ENB_A invslope_cmp
XKb CMP_OUT VSSA VSSA VDDA VDDA CMP_BUF sky130_fd_sc_hd__buf_1

* ---- digital pins into the logic: kit buffers on VDDD ----
XPclk   CLK   VSSD VSSD VDDD VDDD CLK_I   sky130_fd_sc_hd__clkbuf_1
XPrst   RST_N VSSD VSSD VDDD VDDD RST_N_I sky130_fd_sc_hd__buf_1
XPen    EN    VSSD VSSD VDDD VDDD EN_I    sky130_fd_sc_hd__buf_1
XPstart START VSSD VSSD VDDD VDDD START_I sky130_fd_sc_hd__buf_1
XPmode  MODE  VSSD VSSD VDDD VDDD MODE_I  sky130_fd_sc_hd__buf_1

Abin [CLK_I RST_N_I EN_I START_I MODE_I] [dclk drst den dstart dmode] invslope_bin
* Both thresholds are equal because Icarus reads an unknown input after a level as a second edge.
.model invslope_bin adc_bridge in_low={vddd/2} in_high={vddd/2}
* the comparator's buffer is on VDDA
Abcmp [CMP_BUF] [dcmp] invslope_bcmp
.model invslope_bcmp adc_bridge in_low={vdd/2} in_high={vdd/2}

* ---- the control (one d_cosim instance) ----
Actrl [dclk drst den dstart dmode dcmp]
+ [dsrst dsin8 dsref8 dsin10 dsref10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone dbusy dovr dunr]
+ invslope_ctrl_cosim

* ---- phases out of the logic, into the switch drivers on VDDA ----
Abph [dsrst dsin8 dsref8 dsin10 dsref10] [RST_D IN8_D REF8_D IN10_D REF10_D] invslope_bph
.model invslope_bph dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
XDrst1   RST_D   VSSA VSSA VDDA VDDA RSTB   sky130_fd_sc_hd__inv_1
XDrst2   RSTB    VSSA VSSA VDDA VDDA RST    sky130_fd_sc_hd__inv_1
XDin81   IN8_D   VSSA VSSA VDDA VDDA IN8B   sky130_fd_sc_hd__inv_1
XDin82   IN8B    VSSA VSSA VDDA VDDA IN8    sky130_fd_sc_hd__inv_1
XDref81  REF8_D  VSSA VSSA VDDA VDDA REF8B  sky130_fd_sc_hd__inv_1
XDref82  REF8B   VSSA VSSA VDDA VDDA REF8   sky130_fd_sc_hd__inv_1
XDin101  IN10_D  VSSA VSSA VDDA VDDA IN10B  sky130_fd_sc_hd__inv_1
XDin102  IN10B   VSSA VSSA VDDA VDDA IN10   sky130_fd_sc_hd__inv_1
XDref101 REF10_D VSSA VSSA VDDA VDDA REF10B sky130_fd_sc_hd__inv_1
XDref102 REF10B  VSSA VSSA VDDA VDDA REF10  sky130_fd_sc_hd__inv_1

* ---- results out of the logic ----
Abres [dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone dbusy dovr dunr]
+ [CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE BUSY OVR UNR] invslope_bres
.model invslope_bres dac_bridge out_low=0 out_high={vddd} t_rise=5n t_fall=5n

* ---- estimated wire loads between blocks (20 fF each) ----
Cw_ibo  IB_OTA  VSSA 20f
Cw_ibc  IB_CMP  VSSA 20f
Cw_enb  ENB_A   VSSA 20f
Cw_ena  EN_A    VSSA 20f
Cw_cmp  CMP_OUT VSSA 20f
Cw_rst  RST     VSSA 20f
Cw_rstb RSTB    VSSA 20f
Cw_in8  IN8     VSSA 20f
Cw_in8b IN8B    VSSA 20f
Cw_rf8  REF8    VSSA 20f
Cw_rf8b REF8B   VSSA 20f
Cw_in10 IN10    VSSA 20f
Cw_i10b IN10B   VSSA 20f
Cw_r10  REF10   VSSA 20f
Cw_r10b REF10B  VSSA 20f
.ends invslope_adc
