QFG input of M1: attenuation C_G/C_T and the high-pass corner of the floating gate
* run.sh puts in the model sections, abstol and the temperature after this line.
.option gmin=1e-18
.include cap_input.spice
.include input_pair.spice
.include pseudo_res.spice

* BIAS
* VDD at the low supply and VB at 0.55 V, as in the pseudo-resistor characterisation.
* The drains sit on sources, so C_F1/C_F2 and Cgd load the gate without Miller gain.
* The inputs are driven in antiphase, which holds the pair's sources still as in the OTA.
vdd vdd 0 0.76
vb vb 0 0.55
vinp inp 0 dc 0.4 ac 0.5
vinn inn 0 dc 0.4 ac 0.5 180
vo1 vo1 0 0.5
vo2 vo2 0 0.5
itail s 0 12u

* QFG INPUT
xc fg1 inp fg2 inn vo2 vo1 0 cap_input
xm vo1 fg1 s vo2 fg2 0 input_pair
xr fg1 vdd fg2 vb pseudo_res
.nodeset v(fg1)=0.55 v(fg2)=0.55

.control
set num_threads=1
op
let v_fg1 = v(fg1)
echo "v_fg1 = $&v_fg1"
ac dec 50 1e-5 1e5
let h = abs(v(fg1))/0.5
meas ac att find h at=1e4
let target = att/sqrt(2)
meas ac f_hp_hz when h=$&target cross=1
echo "att = $&att"
echo "f_hp_hz = $&f_hp_hz"
.endc
.end
