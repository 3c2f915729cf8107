* cap_ratio: charge ratio of CF and CR in the example CapArray against 17/12

XDUT CF_T CF_B CR_T CR_B C3_T C3_B VSS cap_array

* top plates held at ground, each through its own source
VCF_T CF_T 0 0
VCR_T CR_T 0 0
VC3_T C3_T 0 0
VC3_B C3_B 0 0
VVSS VSS 0 0

* one bottom plate stepped at a time
* The edges are raised cosines: the current then starts and ends smoothly, so integ sees no
* trapezoid error at the corners of a linear ramp (that error alone moved the figure by 0.25%).
BCF_B CF_B 0 V={vdd} * (time < 1n ? 0 : (time > 3n ? 1 : 0.5 - 0.5 * cos(pi * (time - 1n) / 2n)))
BCR_B CR_B 0 V={vdd} * (time < 6n ? 0 : (time > 8n ? 1 : 0.5 - 0.5 * cos(pi * (time - 6n) / 2n)))

.tran 10p 11n 0 10p

.control
run
meas tran charge_cf integ i(VCF_T) from=0.5n to=5.5n
meas tran charge_cr integ i(VCR_T) from=5.5n to=10.5n
let ratio_error_pct = (charge_cf / charge_cr / (17 / 12) - 1) * 100
echo "ratio_error_pct = $&ratio_error_pct"
.endc

.end
