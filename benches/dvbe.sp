* dvbe: delta-VBE of the extracted NpnPair, both sides diode-connected at equal currents

.param ratio = 8
.param bias = 1u

XDUT C1 C1 0 CN CN 0 0 VDD npn_pair
VVDD VDD 0 {vdd}

* ideal current sources, one into each diode-connected side
ISINGLE 0 C1 {bias}
IUNITS 0 CN {bias}

* kT/q ln N at the die temperature, as a node voltage
BHAND hand 0 V={1.380649e-23 / 1.602176634e-19 * ln(ratio)} * (temper + 273.15)

.op

.control
run
let dvbe_mv = (v(C1) - v(CN)) * 1000
let hand_mv = v(hand) * 1000
let vbe_mv = v(C1) * 1000
let dvbe_error_pct = (dvbe_mv / hand_mv - 1) * 100
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_error_pct = $&dvbe_error_pct"
echo "hand_mv = $&hand_mv"
echo "vbe_mv = $&vbe_mv"
.endc

.end
