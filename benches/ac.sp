TIA small-signal response with the photodiode model at INP and its dummy at INN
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

* transimpedance and bandwidth through the photodiode
ac dec 100 100meg 100g
let response = mag(v(OUTP) - v(OUTN))
wrdata ac_response.txt response
let reference = response[0]
let zt_dbohm = 20 * log10(reference)
echo "zt_dbohm = $&zt_dbohm"
meas ac corner_hz when response=reference/sqrt(2) fall=1
let bw_ghz = corner_hz / 1e9
echo "bw_ghz = $&bw_ghz"

* high-pass corner of the offset loop, below the 100 MHz value
ac dec 50 1k 100meg
let low = mag(v(OUTP) - v(OUTN))
let midband = low[length(low) - 1]
meas ac highpass_hz when low=midband/sqrt(2) rise=1
let highpass_mhz = highpass_hz / 1e6
echo "highpass_mhz = $&highpass_mhz"

* TIA alone: current into the cathode node, no transit-time pole
alter iphoto acmag=0
alter iinject acmag=1
ac dec 100 100meg 100g
let alone = mag(v(OUTP) - v(OUTN))
let peaking_db = 20 * log10(vecmax(alone) / alone[0])
echo "peaking_db = $&peaking_db"

* supply ripple
alter iinject acmag=0
alter vvcc acmag=1
ac lin 1 1g 1g
let psrr_db = -20 * log10(mag(v(OUTP) - v(OUTN)))
echo "psrr_db = $&psrr_db"
.endc
.end
