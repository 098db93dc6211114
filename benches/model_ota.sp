invslope model_ota: OTA open-loop gain over the output swing, unity-gain frequency, input noise

* SCHEMATIC BLOCKS
* The sign-off's command benches supply their own cells and drop these copies.
.include $ROOT/spice/bias.spice
.include $ROOT/spice/cint.spice

VDD vdda 0 {vdd}
VCM vcm 0 0.9
VSUM sum 0 0.9
VAC vac 0 dc 0 ac 1
VENP enp 0 {vdd}
XIENB enp 0 0 vdda vdda benb sky130_fd_sc_hd__inv_1
XIEN benb 0 0 vdda vdda ben sky130_fd_sc_hd__inv_1
CENB benb 0 20f
CEN ben 0 20f

* OPEN LOOP
* As in ota_ac: the 1e12 H inductor closes the loop for DC only and the 1 F capacitor drives INN
* from the AC source, so -v(out)/v(inn) is the open-loop gain. VSH sets VOUT = VCM + VSH; the
* control section steps it over the swing.
RIN vcm inp 1k
XO vdda 0 inp inn out ib benb invslope_ota
VSH out fb dc 0
LF fb inn 1e12
CF inn vac 1
XC out sum invslope_cint
XK vdda 0 out sum k ibk benb invslope_cmp
XBI vdda 0 ben benb bo bc invslope_bias
VMO ib bo 0
VMC bc ibk 0
XB k 0 0 vdda vdda kb sky130_fd_sc_hd__buf_1
Cb1 out 0 20f
Cb2 inn 0 20f
Cb3 inp 0 20f
Cb4 ib 0 20f
Cb5 ibk 0 20f
Cb6 k 0 20f
Cb7 kb 0 20f

* FOLLOWER, for the input noise
VCMF vcmf 0 dc 0.9 ac 1
RINF vcmf inpf 1k
XOF vdda 0 inpf outf outf ibf benb invslope_ota
XCF outf sum invslope_cint
XKF vdda 0 outf sum kf ibkf benb invslope_cmp
XBIF vdda 0 ben benb bof bcf invslope_bias
VMOF ibf bof 0
VMCF bcf ibkf 0
XBF kf 0 0 vdda vdda kbf sky130_fd_sc_hd__buf_1
Cf1 outf 0 20f
Cf2 inpf 0 20f
Cf3 ibf 0 20f
Cf4 ibkf 0 20f
Cf5 kf 0 20f
Cf6 kbf 0 20f

.control
set num_threads=1

* GAIN OVER THE SWING
* The first AC point, 1 mHz, is three decades below the dominant pole. A bias core at rest or an
* output that the loop cannot place within 20 mV stops the run.
foreach lvl 1.3 0.9 0.5 0.3 0.2 0.1
  let vsh = $lvl - 0.9
  alter vsh dc = vsh
  op
  if i(vmo) < 50e-9 or i(vmc) < 50e-9 or i(vmof) < 50e-9
    echo "ERROR: a bias core is off at the operating point"
    quit 1
  end
  if abs(v(out) - $lvl) > 0.02
    echo "ERROR: the output did not reach $lvl V"
    quit 1
  end
  ac dec 20 1e-3 1e8
  let t = -v(out)/v(inn)
  let g = db(t)
  let gdc = g[0]
  echo "gain_db_at_$lvl = $&gdc"
  set lastac = $curplot
end

* UNITY-GAIN FREQUENCY AT VOUT = VCM
alter vsh dc = 0
op
ac dec 50 1e3 1e8
let g = db(-v(out)/v(inn))
let n = length(g)
let k = -1
let i = 0
while i < n - 1
  if k < 0
    if g[i] >= 0
      if g[i+1] < 0
        let k = i
      end
    end
  end
  let i = i + 1
end
if k < 0
  echo "ERROR: no unity-gain crossing"
  quit 1
end
let f = real(frequency)
let lf = log10(f[k]) + (log10(f[k+1]) - log10(f[k])) * g[k] / (g[k] - g[k+1])
let ugf = 10^lf
echo "ugf_hz = $&ugf"

* INPUT NOISE OF THE FOLLOWER, 1 HZ TO 10 KHZ
* The default sparse solver is kept because KLU breaks .noise.
* the integrated noise is the current plot after the analysis
noise v(outf) VCMF dec 20 1 10e3
let vn = inoise_total
echo "vn_1_10k_v = $&vn"
.endc
.end
