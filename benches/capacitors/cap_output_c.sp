C of the second-stage array: drive OUTP, then VO1, and read the current into every other port
* The first line of the model section is put in by run.sh for the kit.
.include cap_output.spice
X1 VO1 OUTP VO2 OUTN FG7 FG8 FG3 FG4 FG9 FG10 0 cap_output
VOUTP OUTP 0 dc 0 ac 1
VVO1 VO1 0 dc 0 ac 0
VVO2 VO2 0 0
VOUTN OUTN 0 0
VFG7 FG7 0 0
VFG8 FG8 0 0
VFG3 FG3 0 0
VFG4 FG4 0 0
VFG9 FG9 0 0
VFG10 FG10 0 0
.control
set num_threads=1
ac lin 1 1e6 1e6
let k = 1e15/(2*pi*1e6)
let c_vo1_outp_ff = abs(imag(i(VVO1)))*k
let c_vo2_outp_ff = abs(imag(i(VVO2)))*k
echo "c_vo1_outp_ff = $&c_vo1_outp_ff"
echo "c_vo2_outp_ff = $&c_vo2_outp_ff"
alter @VOUTP[acmag] = 0
alter @VVO1[acmag] = 1
ac lin 1 1e6 1e6
let k = 1e15/(2*pi*1e6)
let c_fg7_vo1_ff = abs(imag(i(VFG7)))*k
let c_fg4_vo1_ff = abs(imag(i(VFG4)))*k
let c_fg8_vo1_ff = abs(imag(i(VFG8)))*k
let c_fg3_vo1_ff = abs(imag(i(VFG3)))*k
let c_fg9_vo1_ff = abs(imag(i(VFG9)))*k
let c_fg10_vo1_ff = abs(imag(i(VFG10)))*k
echo "c_fg7_vo1_ff = $&c_fg7_vo1_ff"
echo "c_fg4_vo1_ff = $&c_fg4_vo1_ff"
echo "c_fg8_vo1_ff = $&c_fg8_vo1_ff"
echo "c_fg3_vo1_ff = $&c_fg3_vo1_ff"
echo "c_fg9_vo1_ff = $&c_fg9_vo1_ff"
echo "c_fg10_vo1_ff = $&c_fg10_vo1_ff"
.endc
.end
