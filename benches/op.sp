TIA operating point at the mean photocurrent
vvcc VCC 0 {vdd} ac 0
xdut INP INN OUTP OUTN VCC 0 tia
cload_p OUTP 0 50f
cload_n OUTN 0 50f

xpd INP anode_p well_p light photodiode noise=0
xdummy INN anode_n well_n photodiode_dummy
iphoto 0 light dc {photocurrent} ac 1
iinject INP 0 dc 0 ac 0

* the photodiode's anode and deep n-well follow the cathode's DC and nothing faster, so its
* small-signal resistors carry no DC
rhold_p INP hold_p 1e9 noisy=0
chold_p hold_p 0 1
eanode_p anode_p 0 hold_p 0 1
ewell_p well_p 0 hold_p 0 1
rhold_n INN hold_n 1e9 noisy=0
chold_n hold_n 0 1
eanode_n anode_n 0 hold_n 0 1
ewell_n well_n 0 hold_n 0 1

.control
set num_threads=1
op

* ngspice gives a delivering source a negative current
let power_mw = -i(vvcc) * v(VCC) * 1000
echo "power_mw = $&power_mw"

* headroom
let vbe_first_v = v(INP) - v(xdut.e1)
let vbe_second_v = v(xdut.c1b) - v(xdut.e2b)
let tail_first_v = v(xdut.e1)
let tail_second_v = v(xdut.e2a)
let vce_first_a_v = v(xdut.c1a) - v(xdut.e1)
let vce_first_b_v = v(xdut.c1b) - v(xdut.e1)
let vce_second_a_v = v(OUTN) - v(xdut.e2a)
let vce_second_b_v = v(OUTP) - v(xdut.e2b)
let gate_v = v(xdut.bias)
echo "vbe_first_v = $&vbe_first_v"
echo "vbe_second_v = $&vbe_second_v"
echo "tail_first_v = $&tail_first_v"
echo "tail_second_v = $&tail_second_v"
echo "vce_first_a_v = $&vce_first_a_v"
echo "vce_first_b_v = $&vce_first_b_v"
echo "vce_second_a_v = $&vce_second_a_v"
echo "vce_second_b_v = $&vce_second_b_v"
echo "gate_v = $&gate_v"
.endc
.end
