C of the first-stage array: drive INP, read the current into every other port
* The first line of the model section is put in by run.sh for the kit.
.include cap_input.spice
X1 FG1 INP FG2 INN VO2 VO1 0 cap_input
VIN INP 0 dc 0 ac 1
VFG1 FG1 0 0
VFG2 FG2 0 0
VINN INN 0 0
VO1 VO1 0 0
VO2 VO2 0 0
.control
set num_threads=1
ac lin 1 1e6 1e6
let c_fg1_inp_ff = abs(imag(i(VFG1)))/(2*pi*1e6)*1e15
let c_fg2_inp_ff = abs(imag(i(VFG2)))/(2*pi*1e6)*1e15
echo "c_fg1_inp_ff = $&c_fg1_inp_ff"
echo "c_fg2_inp_ff = $&c_fg2_inp_ff"
.endc
.end
