* alrim_core small-signal parameters, admittance at the gate and noise contributions, for the technique's expressions
.param code=8 vemf=2 vgate_ac=0 cgate=1e-18 vout_ac=0 cout=1e-18 chold=1e-18 rsense=1m rant=50 rcoil=9.2
.csparam sense_resistance = {rsense}
.csparam source_resistance = {rant}
.csparam coil_loss = {rcoil}

* antenna and the off-chip coil
* The antenna resistor is noiseless and its 290 K noise is put in as 4kT0Rs through the gain, because
* ngspice 45 puts a resistor given temp=16.85 at 317 K (27 C nominal plus 16.85) at every corner.
vsrc src 0 dc 0 ac {vemf}
rsrc src ant {rant} noisy=0
lext ant coil 109n
rext coil rf_in {rcoil}
.include $ROOT/benches/pad.inc

* supplies, reference and bank code
.include $ROOT/benches/static_code.inc

* core with its output, feedback port and supply sensed apart
xcore rf_in drain fb b3 b2 b1 b0 fast vbp rep vdd_core 0 alrim_core
vdrain drain out 0
vfb out fb 0
vcore vdd vdd_core 0
xbias iref_pin cal_en asleep fast out rep vbp vbn ib_det ib_cmp0 ib_cmp1 vdd 0 alrim_bias
vbuffer out buffer_in 0
xbuffer buffer_in rf_out vbn asleep vdd 0 alrim_buffer
cload rf_out 0 200f
xdetector rf_out det cal_en ib_det vdd 0 alrim_detector

* holds: 1 F to ground through a source gives an AC short or drive and leaves the operating point alone
* The gate hold is tied to the core's inner net by its flattened name, because the extracted core has no gate port.
vgate gate_hold 0 dc 0 ac {vgate_ac}
cgate gate_hold xcore.gate {cgate}
vout out out_sense dc 0 ac {vout_ac}
rout out_sense out_hold {rsense}
cout out_hold 0 {cout}

* rf_in and the bank's middle nodes held, so that the bank's current at the gate is read whole
vrf rf_in rf_hold 0
crf rf_hold 0 {chold}
vmid0 xcore.mid0 mid0_hold 0
cmid0 mid0_hold 0 {chold}
vmid1 xcore.mid1 mid1_hold 0
cmid1 mid1_hold 0 {chold}
vmid2 xcore.mid2 mid2_hold 0
cmid2 mid2_hold 0 {chold}
vmid3 xcore.mid3 mid3_hold 0
cmid3 mid3_hold 0 {chold}

.control
set num_threads=1

* operating point
* The buffer is simulated from its schematic, so its devices keep their names and PSP's own gm and sid are read.
op
let temp_c = $temp
let idd_core_ua = i(vcore)*1e6
let rant_ohm = source_resistance
let rcoil_ohm = coil_loss
print temp_c idd_core_ua rant_ohm rcoil_ohm
let gmf_ms = @n.xbuffer.xmf.nsg13_lv_nmos[gm]*1e3
let inf_pa = sqrt(@n.xbuffer.xmf.nsg13_lv_nmos[sid])*1e12
let ins_pa = sqrt(@n.xbuffer.xms.nsg13_lv_nmos[sid])*1e12
print gmf_ms inf_pa ins_pa

* gate driven, output held, source side as in use
* ngspice 45 gives one point for "lin 2", so three are taken and the middle one is unused.
alterparam vemf = 0
alterparam vgate_ac = 1
alterparam cgate = 1
alterparam cout = 1
reset
ac lin 3 1e6 403.5e6
set gate_run = $curplot
let vg = v(xcore.gate)
let kheld = v(xcore.gp)/vg
let idrain = -i(vdrain)/vg
let ifb = i(vfb)/vg
let ygate = -i(vgate)/vg
let y21 = idrain + ifb

* gm: drain current into the held output per gate volt at 1 MHz, split by the phase of the pmos gate
let gmp = imag(idrain[0])/imag(kheld[0])
let gmn = real(idrain[0]) - gmp*real(kheld[0])
let gmn_ms = gmn*1e3
let gmp_ms = gmp*1e3

* R_F: gate voltage over the feedback port's current at 1 MHz, output held
let rf_ohm = -1/real(ifb[0])
print gmn_ms gmp_ms rf_ohm
let ygate_re_ms = real(ygate[2])*1e3
let ygate_im_ms = imag(ygate[2])*1e3
let y21_re_ms = real(y21[2])*1e3
let y21_im_ms = imag(y21[2])*1e3
print ygate_re_ms ygate_im_ms y21_re_ms y21_im_ms

* output driven, gate held
alterparam vgate_ac = 0
alterparam vout_ac = 1
reset
ac lin 3 1e6 403.5e6
let vo = v(out)
let ydrain = -i(vdrain)/vo
let kout = v(xcore.gp)/vo

* r_o1||r_o2: drain current per output volt at 1 MHz, gate held, less the pmos gm through its coupled gate
let ro_ohm = 1/(real(ydrain[0]) - {$gate_run}.gmp*real(kout[0]))

* C_gd: current into the held gate per output volt at 403.5 MHz, less the feedback resistor's
let igate = (i(vgate) - i(vfb))/vo
let cgd_ff = imag(igate[2])/(2*pi*403.5e6)*1e15
let cout_ff = imag(ydrain[2])/(2*pi*403.5e6)*1e15 - cgd_ff
print ro_ohm cgd_ff cout_ff

* buffer input as its coupling capacitor, from 1 MHz, in series with the load at the follower's gate
let ybuffer = i(vbuffer)/vo
let ccouple = imag(ybuffer[0])/(2*pi*1e6)
let yfollower = 1/(1/ybuffer[2] + j(1/(2*pi*403.5e6*ccouple)))
let ccouple_pf = ccouple*1e12
let rbuffer_ohm = 1/real(yfollower)
let cfollower_ff = imag(yfollower)/(2*pi*403.5e6)*1e15
print ccouple_pf rbuffer_ohm cfollower_ff

* output driven, gate free: the core's own output impedance, without the buffer
alterparam cgate = 1e-18
reset
ac lin 1 403.5e6 403.5e6
let zcore = v(out)/(i(vfb) - i(vdrain))
let zcore_re_ohm = real(zcore)
let zcore_im_ohm = imag(zcore)
print zcore_re_ohm zcore_im_ohm

* gate driven, output free: admittance of the amplifier at the gate, less the bank's current
alterparam cgate = 1
alterparam vgate_ac = 1
alterparam vout_ac = 0
alterparam cout = 1e-18
alterparam chold = 1
reset
ac lin 3 1e6 403.5e6
let vg = v(xcore.gate)
let ybank = i(vrf) + i(vmid0) + i(vmid1) + i(vmid2) + i(vmid3)
let yin = (-i(vgate) - ybank)/vg
let rin_1m_ohm = 1/real(yin[0])
let xin_1m_ohm = -1/imag(yin[0])
let rin_403_ohm = 1/real(yin[2])
let xin_403_ohm = -1/imag(yin[2])
print rin_1m_ohm xin_1m_ohm rin_403_ohm xin_403_ohm
let k = v(xcore.gp)/vg
let k_1m = mag(k[0])
let k_1m_deg = 180/pi*cph(k[0])
let k_403 = mag(k[2])
let k_403_deg = 180/pi*cph(k[2])
print k_1m k_1m_deg k_403 k_403_deg
let gain = v(out)/vg
let gain_1m = mag(gain[0])
let gain_1m_deg = 180/pi*cph(gain[0])
let gain_403 = mag(gain[2])
let gain_403_deg = 180/pi*cph(gain[2])
print gain_1m gain_1m_deg gain_403 gain_403_deg

* gate held, antenna on: short-circuit current of the match
alterparam vgate_ac = 0
alterparam vemf = 1
alterparam chold = 1e-18
reset
ac lin 1 403.5e6 403.5e6
let yemf_re_ms = real(i(vgate))*1e3
let yemf_im_ms = imag(i(vgate))*1e3
print yemf_re_ms yemf_im_ms

* gate and output held: short-circuit drain noise, read across the output's sense resistor
alterparam cout = 1
alterparam vemf = 2
reset
noise v(out_sense) vsrc lin 1 403.5e6 403.5e6 1
let rsense_ohm = sense_resistance
print all > technique_noise_held.txt

* in use
alterparam cgate = 1e-18
alterparam cout = 1e-18
reset
ac lin 1 403.5e6 403.5e6
set use_run = $curplot
let gain_db = db(v(rf_out))
let match_db = db(v(xcore.gate))
let follower_gate = mag(v(xbuffer.gate))/2
print gain_db match_db follower_gate
noise v(rf_out) vsrc lin 1 403.5e6 403.5e6 1
let noise_ref = 4*1.380649e-23*290*source_resistance*mag({$use_run}.v(rf_out)/2)^2
let nf_db = 10*log10(1 + onoise_spectrum^2/noise_ref)
let antenna_nv = sqrt(noise_ref)*1e9
let output_nv = onoise_spectrum*1e9
print nf_db antenna_nv output_nv
print all > technique_noise.txt
.endc
.end
