TIA eye at 20 Gb/s, PRBS7 photocurrent with photodiode noise
vvcc VCC 0 {vdd}
xdut INP INN OUTP OUTN VCC 0 tia
cload_p OUTP 0 50f
cload_n OUTN 0 50f

xpd INP anode_p well_p light photodiode
xdummy INN anode_n well_n photodiode_dummy
xsource light prbs7_photocurrent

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

* The source holds the mean photocurrent until the pattern starts at 1 ns, so the
* operating point is the settled offset loop's. The largest step is the photodiode
* model's trnoise step.
tran 2p 13.85n 0 2p

* collector-emitter voltage of every npn13G2 that carries current
let vce_input_a = v(xdut.c1a) - v(xdut.e1)
let vce_input_b = v(xdut.c1b) - v(xdut.e1)
let vce_gain_a = v(OUTN) - v(xdut.e2a)
let vce_gain_b = v(OUTP) - v(xdut.e2b)
let vce_sense_a = v(xdut.loop_c1a) - v(xdut.loop_e1)
let vce_sense_b = v(xdut.loop_c1b) - v(xdut.loop_e1)
let vce_loop_a = v(xdut.loop_c2a) - v(xdut.loop_e2)
let vce_loop_b = v(xdut.loop_c2b) - v(xdut.loop_e2)

set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata eye.txt v(OUTP) v(OUTN) vce_input_a vce_input_b vce_gain_a vce_gain_b vce_sense_a vce_sense_b vce_loop_a vce_loop_b
.endc
.end
