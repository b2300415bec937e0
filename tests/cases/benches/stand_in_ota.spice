* Stand-in OTAs for the bench tests (tests/test_benches.py), hand-written.
* They are test inputs, not designs: ideal elements only. Each has the ports
* of qfg_ota (SNP and SNN load the outputs with 1e12 ohm each). As in the real OTA, the inputs are coupled through 1 pF onto
* nodes held by 1e12 ohm, so no DC reaches the gain stage. A differential
* transconductor gm on those nodes drives R||C, so the open-loop gain is
* A(s) = gm R/(1 + s R C) above the 0.16 Hz coupling corner. OUTP sits at
* VDD/2 + shiftp + A(s)(INP - INN)/2 and OUTN at VDD/2 + shiftn - A(s)(INP - INN)/2,
* each through ro (1 kohm unless given), whose pole with the 2 pF load is the
* second pole of the loop. The outputs are referred to VDD/2 and not to VCM,
* so that a step of VCM reaches them through the common-mode loop alone.
* A common-mode loop runs from the average of SNP
* and SNN against VCM through gcm into rcm||ccm, whose voltage both outputs
* lose, so its gain is gcm rcm with a pole at 1/(2 pi rcm ccm) (none unless
* gcm is given). A negative rcm with a negative gcm keeps the gain's sign and
* puts the pole in the right half-plane. The node of that pole is clamped
* at +-VDD/2 by 1 S beyond it, so that an output which runs away ends on a
* rail as in an OTA, and not at an unbounded voltage.
* A differential servo runs from SNP - SNN against zero through gsv into
* rsv||csv, whose voltage OUTP loses and OUTN gains by half each, so its gain
* is gsv rsv with a pole at 1/(2 pi rsv csv) (none unless gsv is given).
* In the unity-gain wiring the main loop is closed too, so above the coupling
* corner it divides the servo's loop gain by 1 + A(s).
* Each input also has 1 pF to VSS, so that the
* probe's current injection divides between the two sides of the break.
* In the unity-gain wiring of loop_dm (OUTP on INN, OUTN on INP) the loop
* gain is A(s) over that second pole, with the negative-feedback sign, or
* with the positive one when sign is -1.
* After power-up OUTP approaches its DC value as exp(-t/tup) from kupp
* times VDD below it, and OUTN from kupn times VDD (none unless given): u
* follows VDD through 1 Mohm and tup/1 Mohm, and each output's shift loses
* its k times VDD - u.
* Two all-pass sections follow the gain node through a buffer, each of
* 1 ohm and tap farad: flat in magnitude, each turns the phase by -180
* degrees about 1/(2 pi tap). Left at 1e-15, they act far above the sweep.
* The floating-gate nodes and first-stage outputs of the real OTA (fg1 to
* fg10, vo1, vo2) exist in qfg_ota_nodes as resistors to VSS, so that the
* benches' probes find them; run_stand_in.sh puts both in qfg_ota.
* There VO2 drives FG1 and VO1 drives FG2 with a gain of 1, and FG1 pulls on
* VO1 (FG2 on VO2) with fsk x 1 Mohm; FG3/FG4 do the same with fsk3. The
* first stage's positive-feedback ratio fs_loop is (fsk + fsk3) x 1e6, 0
* unless the parameters are given.
.subckt stand_in INP INN OUTP OUTN SNP SNN VCM IBIAS VDD VSS gm=1m r=1meg c=1n sign=1 ro=1k shiftp=0 shiftn=0 gcm=0 rcm=1meg ccm=1n gsv=0 rsv=1meg csv=1n tap=1e-15 kupp=0 kupn=0 tup=1e-9
ca INP a 1p
ra a VSS 1e12
cb INN b 1p
rbb b VSS 1e12
gd VSS n a b {gm*sign}
rn n VSS {r}
cn n VSS {c}
ehalf half VSS VDD VSS 0.5
* The lag goes through lag = VDD - u, because a node named VDD in a poly list is read as
* the parameter vdd.
elag lag VSS VDD u 1
esp sp VSS poly(2) half VSS lag VSS {shiftp} 1 {0-kupp}
esn sn VSS poly(2) half VSS lag VSS {shiftn} 1 {0-kupn}
rup VDD u 1meg
cup u VSS {tup*1e-6}
ecp xp sp poly(2) m VSS d VSS 0 -1 -0.5
ecn xn sn poly(2) m VSS d VSS 0 -1 0.5
ebuf nb VSS n VSS 1
rap1 nb l1 1
cap1 l1 VSS {tap}
eap1 n1 VSS poly(2) l1 VSS n VSS 0 2 -1
rap2 n1 l2 1
cap2 l2 VSS {tap}
eap2 n2 VSS poly(2) l2 VSS n1 VSS 0 2 -1
ep op xp n2 VSS 0.5
en on xn n2 VSS -0.5
gcp VSS m SNP VCM {gcm/2}
gcn VSS m SNN VCM {gcm/2}
rm m VSS {rcm}
cm m VSS {ccm}
bclamp m VSS i = max(v(m) - v(VDD)/2, 0) + min(v(m) + v(VDD)/2, 0)
gsp VSS d SNP SNN {gsv}
rd d VSS {rsv}
cd d VSS {csv}
rop op OUTP {ro}
ron on OUTN {ro}
rb IBIAS VSS 100k
rsp SNP VSS 1e12
rsn SNN VSS 1e12
ci1 INP VSS 1p
ci2 INN VSS 1p
.ends stand_in
.subckt qfg_ota_nodes VSS
r1 fg1 VSS 1meg
r2 fg2 VSS 1meg
r3 fg3 VSS 1meg
r4 fg4 VSS 1meg
r7 fg7 VSS 1meg
r8 fg8 VSS 1meg
r9 fg9 VSS 1meg
r10 fg10 VSS 1meg
rv1 vo1 VSS 1meg
rv2 vo2 VSS 1meg
gl1 vo1 VSS fg1 VSS {fsk}
gl2 vo2 VSS fg2 VSS {fsk}
gb1 VSS fg1 vo2 VSS 1u
gb2 VSS fg2 vo1 VSS 1u
gl3 vo1 VSS fg3 VSS {fsk3}
gl4 vo2 VSS fg4 VSS {fsk3}
gb3 VSS fg3 vo2 VSS 1u
gb4 VSS fg4 vo1 VSS 1u
.ends qfg_ota_nodes
