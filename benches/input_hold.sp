* Undervoltage hold: release and hold levels over a slow input ramp
* ---------------------------------------------------------------------------
* input_hold.sp   Release and hold thresholds of the input hold
* ---------------------------------------------------------------------------

* input ramps from zero to 0.75 V and back over 200 us, through 0.5 Ohm
vsrc    src    0      pwl(0 0 100u 0.75 200u 0)
rsrc    src    vin    0.5
cin     vin    0      1u
* RUN is low before the handover
xdut    vin 0 hold 0 input_hold
* wire and the enable gates of the boost switch
chold   hold   0      40f

* HOLD against half of VIN
bside   side   0      v = v(hold) - 0.5 * v(vin)

.save v(vin) v(hold) v(side) v(xdut.det) v(xdut.ready)

.control
set num_threads=1
tran 50n 200u 0 200n
write input_hold.raw
* Below about 0.3 V the detector is unbiased and HOLD floats, so the
* search for the release starts at 40 us, where the input passes 0.3 V.
meas tran rise_v find v(vin) when v(side)=0 fall=1 td=40u
meas tran fall_v find v(vin) when v(side)=0 rise=1 td=100u
let hysteresis_mv = 1e3 * (rise_v - fall_v)
print hysteresis_mv
rusage totalcputime
.endc
.end
