TIA input-referred noise with the photodiode's own noise off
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

* open until the run without the offset loop
roff_p xdut.loop_gp 0 1e12
roff_n xdut.loop_gn 0 1e12

.control
set num_threads=1

* transimpedance at 100 MHz
ac lin 1 100meg 100meg
let reference = mag(v(OUTP) - v(OUTN))
set transimpedance = "$&reference"

* output noise from 1 MHz to 10 GHz over that transimpedance
noise v(OUTP,OUTN) iphoto dec 50 1meg 10g
let in_rms_ua = onoise_total / $transimpedance * 1e6
echo "in_rms_ua = $&in_rms_ua"
set closed = "$&in_rms_ua"

* spectra of both runs for python3 -m thali.noise_check
set wr_singlescale
set wr_vecnames
set numdgt=15
setplot previous
wrdata noise_closed.txt onoise_spectrum
setplot next

* same, with the correction gates held at ground, so that the offset loop sinks nothing
alter roff_p 1
alter roff_n 1
ac lin 1 100meg 100meg
let reference = mag(v(OUTP) - v(OUTN))
set transimpedance = "$&reference"
noise v(OUTP,OUTN) iphoto dec 50 1meg 10g
let in_open_ua = onoise_total / $transimpedance * 1e6
echo "in_open_ua = $&in_open_ua"
setplot previous
wrdata noise_held.txt onoise_spectrum
setplot next
let loop_noise_ua = sqrt($closed^2 - in_open_ua^2)
echo "loop_noise_ua = $&loop_noise_ua"
.endc
.end
