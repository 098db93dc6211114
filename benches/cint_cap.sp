invslope cint_cap: C_int alone, its capacitance between SUM and VOUT

* The top plates (SUM) are driven through 1 kohm and the current read at the bottom plates (VOUT),
* held at VCM, so the bottom plates' capacitance to the substrate is not counted.
.include $ROOT/spice/cint.spice

Vsum  sums 0 dc 0.9 ac 1
Rsum  sums sum 1k
Vout  out 0 0.9
XC    out sum invslope_cint

.option num_threads=1
.save i(vout)

.control
set num_threads=1
ac lin 1 1e3 1e3
let cint = abs(imag(i(vout)))/(2*pi*1e3)*1e12
echo "cint_pf = $&cint"
.endc
.end
