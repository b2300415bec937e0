mirror_p current ratios at 1 uA and 0.80 V
.include models.spice
.include mirror_p.spice
.temp 27

* SUPPLY AND REFERENCE
VDD vdd 0 0.80
VIREF iref iref_drain 0
IREF iref_drain 0 1u

* OUTPUTS HELD AT MID SUPPLY
VOUT1 out1 0 0.40
VOUT4 out4 0 0.40

XDUT iref out1 out4 vdd mirror_p

.control
set num_threads=1
op

let i_ref = i(viref)
let i_out1 = i(vout1)
let i_out4 = i(vout4)
let ratio_out1 = i_out1/i_ref
let ratio_out4 = i_out4/i_ref
let v_iref = v(iref)
print i_ref i_out1 i_out4 ratio_out1 ratio_out4 v_iref

* OUTPUTS AT THE DIODE VOLTAGE
alter vout1 dc = $&v_iref
alter vout4 dc = $&v_iref
op
let ratio_out1_at_diode = i(vout1)/i(viref)
let ratio_out4_at_diode = i(vout4)/i(viref)
print ratio_out1_at_diode ratio_out4_at_diode
.endc
.end
