* Inductor Q at 135 GHz and DC resistance
* A 100 pH inductor, fed from a 1 A test current, so that v(a) reads its
* impedance. Q(f) from 1 to 300 GHz is written for the datasheet.
iin 0 a dc 1 ac 1
xl a 0 inductor l=100p

.control
op
let rdc_mohm_per_ph = v(a)*1e3/100
echo "rdc_mohm_per_ph = $&rdc_mohm_per_ph"

* impedance from 1 to 300 GHz
ac lin 300 1e9 300e9
let q = imag(v(a))/real(v(a))
let l_ph = 1e12*imag(v(a))/(2*pi*frequency)
let r_ohm = real(v(a))
meas ac q_135 find q at=135e9
meas ac l_135_ph find l_ph at=135e9
meas ac r_10_ohm find r_ohm at=10e9
meas ac r_135_ohm find r_ohm at=135e9
meas ac r_300_ohm find r_ohm at=300e9

* exponent of the loss against frequency, 10 to 135 and 135 to 300 GHz
let slope_low = ln(r_135_ohm/r_10_ohm)/ln(13.5)
let slope_high = ln(r_300_ohm/r_135_ohm)/ln(300/135)
echo "loss_exponent_low = $&slope_low"
echo "loss_exponent_high = $&slope_high"
set wr_singlescale
set wr_vecnames
wrdata inductor_q.txt q l_ph r_ohm
.endc
.end
