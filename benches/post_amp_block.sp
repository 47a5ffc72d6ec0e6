Colbond post amplifier and output buffer block figures
.include ../cells/post_amp.sp
.include ../cells/out_buffer.sp
.param vdd=2.5 vcm=1.7

* BIAS REFERENCE
* VBN is the gate voltage of the diode-connected reference at 100 uA.
iref 0 vbn 100u
xmref vbn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2
* Without this hint the operating point does not converge at ss_hot with vcm 1.55 V.
.nodeset v(vbn)=1.05

* SUPPLY
vdd vdd 0 {vdd}
vpost vdd vddpost 0
vbuf vdd vddbuf 0

* INPUT
* Both TIA outputs are modelled by sources behind their 190 ohm load resistors.
* The transient holds +-10 mV, +-25 mV (the 50 uA pulse) and +-50 mV, 400 ps
* each, so the thermal state stays near the operating point as in the channel
* pulse bench.
vcm cm 0 {vcm}
vd dn 0 dc 0 ac 1 pwl(0 0 20p 0.01 400p 0.01 420p -0.01 800p -0.01 820p 0.025 1.2n 0.025 1.22n -0.025 1.6n -0.025
+ 1.62n 0.05 2n 0.05 2.02n -0.05 2.4n -0.05)
einp sp cm dn 0 0.5
einn sn cm dn 0 -0.5
rsp sp inp 190
rsn sn inn 190

* MODES
* High gain and on. The low-gain part below sets both sources to zero, so lg
* then sits on VDD.
vlg lg vdd {-vdd}
vlgb lgb 0 {vdd}
vsby sby 0 0
vsbyb sbyb 0 {vdd}

xpost inp inn postp postn vbn vddpost 0 lg lgb sby sbyb post_amp
xbuf postp postn outp outn vbn vddbuf 0 out_buffer

* LOADS
rload outp outn 100
cpadp outp 0 50f
cpadn outn 0 50f
xwpostp postp 0 cparasitic c=6f
xwpostn postn 0 cparasitic c=6f
xwoutp outp 0 cparasitic c=15f
xwoutn outn 0 cparasitic c=15f

.control
set noaskquit

* OPERATING POINT
op
let idd_ma = (i(vpost) + i(vbuf))*1e3
let idd_post_ma = i(vpost)*1e3
let idd_buf_ma = i(vbuf)*1e3
let vout_cm_v = (v(outp) + v(outn))/2
print idd_ma idd_post_ma idd_buf_ma vout_cm_v
* Drain voltage of every current sink, to be read at ss_cold
let vds = vector(8)
let vds[0] = v(xpost.t1)
let vds[1] = v(xpost.u1)
let vds[2] = v(xpost.t2)
let vds[3] = v(xpost.u2)
let vds[4] = v(xpost.t3)
let vds[5] = v(xpost.u3)
let vds[6] = v(outp)
let vds[7] = v(outn)
let sink_vds_min_v = vecmin(vds)
print sink_vds_min_v
* Collector-emitter voltage of every HBT
let vce = vector(22)
let vce[0] = v(xpost.c1n) - v(xpost.e1p)
let vce[1] = v(xpost.c1p) - v(xpost.e1n)
let vce[2] = v(xpost.n1p) - v(xpost.c1p)
let vce[3] = v(xpost.n1n) - v(xpost.c1n)
let vce[4] = v(vdd) - v(xpost.d1p)
let vce[5] = v(vdd) - v(xpost.d1n)
let vce[6] = v(xpost.n1p) - v(xpost.g1p)
let vce[7] = v(xpost.n1n) - v(xpost.g1n)
let vce[8] = v(xpost.n2n) - v(xpost.e2p)
let vce[9] = v(xpost.n2p) - v(xpost.e2n)
let vce[10] = v(vdd) - v(xpost.d2p)
let vce[11] = v(vdd) - v(xpost.d2n)
let vce[12] = v(xpost.n2p) - v(xpost.g2p)
let vce[13] = v(xpost.n2n) - v(xpost.g2n)
let vce[14] = v(postn) - v(xpost.e3p)
let vce[15] = v(postp) - v(xpost.e3n)
let vce[16] = v(postp) - v(xpost.g3p)
let vce[17] = v(postn) - v(xpost.g3n)
let vce[18] = v(vdd) - v(outp)
let vce[19] = v(vdd) - v(outn)
let vce[20] = v(xpost.n2n) - v(xpost.e2lp)
let vce[21] = v(xpost.n2p) - v(xpost.e2ln)
let vce_max_v = vecmax(vce)
let vce_min_v = vecmin(vce)
print vce_max_v vce_min_v

* DC TRANSFER
* The sweep includes the self-heating of every HBT, which is frozen above
* about 30 MHz, so its slope reads higher than the pulse gain.
dc vd -0.1505 0.1505 0.001
let vout = v(outp) - v(outn)
let slope = deriv(vout)
meas dc gain_lin find slope at=0
let gain_db = db(gain_lin)
meas dc vout_p50 find vout at=0.05
meas dc vout_m50 find vout at=-0.05
let vout_p50_mv = vout_p50*1e3
let vout_m50_mv = vout_m50*1e3
print gain_db vout_p50_mv vout_m50_mv
* 1 dB compression: chord gain vout/vin falls 1 dB below the slope at zero
let vin = v(dn)
let comp = db(vout/(vin*gain_lin))
let n = length(vin)
let k = n - 1
let p1db_in_mv = 150
while k > n/2
  if comp[k] > -1
    let p1db_in_mv = vin[k]*1e3
    let k = 0
  end
  let k = k - 1
end
let p1db_out_mv = p1db_in_mv*gain_lin*0.891
print p1db_in_mv p1db_out_mv

* SMALL SIGNAL
* The sweep starts at 100 MHz, because the AC model of the HBT self-heating
* disagrees with .dc and .tran below that.
ac dec 40 100meg 100g
let vac = v(outp) - v(outn)
let vacdb = db(vac)
meas ac gain_ac_db find vacdb at=100meg
let rel = vacdb - gain_ac_db
meas ac peak_db max rel
meas ac bw when rel=-3 fall=1
let bw_ghz = bw/1e9
let yin = (v(sp) - v(inp))/190/v(inp)
let cin = imag(yin)/(2*pi*frequency)*1e15
meas ac cin_ff find cin at=10g
print gain_ac_db bw_ghz peak_db cin_ff

* STEP GAIN
tran 1p 2.4n
let vt = v(outp) - v(outn)
meas tran v10p avg vt from=300p to=400p
meas tran v10m avg vt from=700p to=800p
meas tran v25p avg vt from=1.1n to=1.2n
meas tran v25m avg vt from=1.5n to=1.6n
meas tran v50p avg vt from=1.9n to=2n
meas tran v50m avg vt from=2.3n to=2.4n
let gain_step10_db = db((v10p - v10m)/0.02)
let gain_step25_db = db((v25p - v25m)/0.05)
let gain_step50_db = db((v50p - v50m)/0.1)
let step_comp_db = gain_step10_db - gain_step50_db
let step25_comp_db = gain_step10_db - gain_step25_db
print gain_step10_db gain_step25_db gain_step50_db step_comp_db step25_comp_db

* LOW GAIN
* The input reaches +-100 mV, the TIA output for a 200 uA pulse. Without
* the reset the first sweep point does not converge after the transient.
reset
alter vlg dc=0
alter vlgb dc=0
dc vd -0.1505 0.1505 0.001
let vout_lg = v(outp) - v(outn)
let slope_lg = deriv(vout_lg)
meas dc gain_lin_lg find slope_lg at=0
let gain_lg_db = db(gain_lin_lg)
meas dc vout_p100_lg find vout_lg at=0.1
meas dc vout_p10_lg find vout_lg at=0.01
let vout_p100_lg_mv = vout_p100_lg*1e3
meas dc vout_m100_lg find vout_lg at=-0.1
meas dc vout_m10_lg find vout_lg at=-0.01
let dc_comp100_lg_db = db((vout_p10_lg - vout_m10_lg)*10/(vout_p100_lg - vout_m100_lg))
print gain_lg_db vout_p100_lg_mv dc_comp100_lg_db

op
let idd_lg_ma = (i(vpost) + i(vbuf))*1e3
let vds_lg = vector(4)
let vds_lg[0] = v(xpost.u1)
let vds_lg[1] = v(xpost.e2lp)
let vds_lg[2] = v(xpost.e2ln)
let vds_lg[3] = v(xpost.t3)
let sink_vds_min_lg_v = vecmin(vds_lg)
print idd_lg_ma sink_vds_min_lg_v

ac dec 40 100meg 100g
let vac_lg = v(outp) - v(outn)
let vacdb_lg = db(vac_lg)
meas ac gain_ac_lg_db find vacdb_lg at=100meg
let rel_lg = vacdb_lg - gain_ac_lg_db
meas ac peak_lg_db max rel_lg
meas ac bw_lg when rel_lg=-3 fall=1
let bw_lg_ghz = bw_lg/1e9
let gain_step_db = ac1.gain_ac_db - gain_ac_lg_db
print gain_ac_lg_db bw_lg_ghz peak_lg_db gain_step_db

* The same steps scaled by two hold +-20 mV, +-50 mV and +-100 mV.
alter einp gain=1
alter einn gain=-1
tran 1p 2.4n
let vt_lg = v(outp) - v(outn)
meas tran l20p avg vt_lg from=300p to=400p
meas tran l20m avg vt_lg from=700p to=800p
meas tran l100p avg vt_lg from=1.9n to=2n
meas tran l100m avg vt_lg from=2.3n to=2.4n
let gain_step20_lg_db = db((l20p - l20m)/0.04)
let gain_step100_lg_db = db((l100p - l100m)/0.2)
let step_comp_lg_db = gain_step20_lg_db - gain_step100_lg_db
print gain_step20_lg_db gain_step100_lg_db step_comp_lg_db
.endc
.end
