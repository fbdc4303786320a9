* known waveforms for the raw reader tests
* A 1 MHz sine of 1 V amplitude on v(sine), a 0 to 1 V ramp over 10 us on v(ramp),
* and 2 mA through vmeas from a 500 Ohm load on v(ramp).
vsine sine 0 sin(0 1 1meg)
vramp ramp 0 pwl(0 0 10u 1)
vmeas ramp load 0
rload load 0 500
.control
set num_threads=1
save v(sine) v(ramp) i(vmeas)
tran 20n 10u 0 20n
write known_binary.raw
set filetype=ascii
write known_ascii.raw
.endc
.end
