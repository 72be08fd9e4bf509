TIA operating point at the mean photocurrent and with none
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

* no photocurrent, offset loop closed
let mean = @iphoto[dc]
set mean = "$&mean"
alter iphoto dc=0
op
let offset_mv = (v(OUTP) - v(OUTN)) * 1000
echo "offset_mv = $&offset_mv"

* The mean is reached by a sweep from zero, because a cold start at the mean does not
* always converge with the loop's DC gain in it. The figures are from its last point.
let step = mean / 20
set step = "$&step"
dc iphoto 0 $mean $step
let last = length(v(OUTP)) - 1
let photocurrent_ua = "i-sweep"[last] * 1e6
echo "photocurrent_ua = $&photocurrent_ua"

* ngspice gives a delivering source a negative current
let power_mw = -i(vvcc)[last] * v(VCC)[last] * 1000
echo "power_mw = $&power_mw"
let loop_offset_mv = (v(OUTP)[last] - v(OUTN)[last]) * 1000
echo "loop_offset_mv = $&loop_offset_mv"

* headroom
let vbe_first_v = v(INP)[last] - v(xdut.e1)[last]
let vbe_second_v = v(xdut.c1b)[last] - v(xdut.e2b)[last]
let tail_first_v = v(xdut.e1)[last]
let tail_second_v = v(xdut.e2a)[last]
let vce_first_a_v = v(xdut.c1a)[last] - v(xdut.e1)[last]
let vce_first_b_v = v(xdut.c1b)[last] - v(xdut.e1)[last]
let vce_second_a_v = v(OUTN)[last] - v(xdut.e2a)[last]
let vce_second_b_v = v(OUTP)[last] - v(xdut.e2b)[last]
let gate_v = v(xdut.bias)[last]
let input_p_v = v(INP)[last]
let input_n_v = v(INN)[last]
echo "vbe_first_v = $&vbe_first_v"
echo "vbe_second_v = $&vbe_second_v"
echo "tail_first_v = $&tail_first_v"
echo "tail_second_v = $&tail_second_v"
echo "vce_first_a_v = $&vce_first_a_v"
echo "vce_first_b_v = $&vce_first_b_v"
echo "vce_second_a_v = $&vce_second_a_v"
echo "vce_second_b_v = $&vce_second_b_v"
echo "gate_v = $&gate_v"
echo "input_p_v = $&input_p_v"
echo "input_n_v = $&input_n_v"

* offset loop
let loop_gate_p_v = v(xdut.loop_gp)[last]
let loop_gate_n_v = v(xdut.loop_gn)[last]
let loop_source_p_v = v(xdut.loop_sp)[last]
let loop_source_n_v = v(xdut.loop_sn)[last]
let loop_sense_v = v(xdut.loop_c1a)[last]
let loop_tail_first_v = v(xdut.loop_e1)[last]
let loop_tail_second_v = v(xdut.loop_e2)[last]
echo "loop_gate_p_v = $&loop_gate_p_v"
echo "loop_gate_n_v = $&loop_gate_n_v"
echo "loop_source_p_v = $&loop_source_p_v"
echo "loop_source_n_v = $&loop_source_n_v"
echo "loop_sense_v = $&loop_sense_v"
echo "loop_tail_first_v = $&loop_tail_first_v"
echo "loop_tail_second_v = $&loop_tail_second_v"
.endc
.end
