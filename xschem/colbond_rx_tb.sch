v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {photodiode and bond wire} -640 -140 0 0 0.3 0.3 {}
T {reference current} -460 -340 0 0 0.3 0.3 {}
T {output load} 180 -140 0 0 0.3 0.3 {}
T {mode pins held low} -600 250 0 0 0.3 0.3 {}
N -320 -80 -180 -80 {lab=IN}
N -320 -80 -320 -60 {lab=IN}
N -350 -80 -320 -80 {lab=IN}
N -460 -80 -410 -80 {lab=PD}
N -460 -80 -460 -60 {lab=PD}
N -540 -80 -460 -80 {lab=PD}
N -540 -80 -540 -60 {lab=PD}
N -620 -80 -540 -80 {lab=PD}
N -620 -80 -620 -60 {lab=PD}
N -440 -280 -400 -280 {lab=VDD}
N -440 -220 -400 -220 {lab=IREF}
N -400 -220 -320 -220 {lab=IREF}
N -320 -220 -240 -220 {lab=IREF}
N -40 -200 0 -200 {lab=VDD}
N 0 -200 0 -160 {lab=VDD}
N 260 -280 300 -280 {lab=VDD}
N 0 160 0 180 {lab=GND}
N 180 -80 300 -80 {lab=OUTP}
N 300 -80 380 -80 {lab=OUTP}
N 180 -40 240 -40 {lab=OUTN}
N 240 -40 240 -20 {lab=OUTN}
N 240 -20 300 -20 {lab=OUTN}
N -120 160 -120 200 {lab=LOWGAIN}
N -80 160 -80 200 {lab=HOLD}
N -40 160 -40 200 {lab=STANDBY}
N -600 300 -560 300 {lab=LOWGAIN}
N -440 300 -400 300 {lab=HOLD}
N -280 300 -240 300 {lab=STANDBY}
C {colbond_rx.sym} 0 0 0 0 {name=x1}
C {devices/isource.sym} -620 -30 2 0 {name=IPD value="pwl(0 0 1n 0 1.02n 50u 1.5n 50u 1.52n 0)"}
C {devices/capa.sym} -540 -30 0 0 {name=CPD m=1 value=177f}
C {devices/capa.sym} -460 -30 0 0 {name=CNEAR m=1 value=50f}
C {devices/ind.sym} -380 -80 1 0 {name=LBW m=1 value=0.8n}
C {devices/capa.sym} -320 -30 0 0 {name=CFAR m=1 value=50f}
C {devices/gnd.sym} -620 0 0 0 {name=l1 lab=GND}
C {devices/gnd.sym} -540 0 0 0 {name=l2 lab=GND}
C {devices/gnd.sym} -460 0 0 0 {name=l3 lab=GND}
C {devices/gnd.sym} -320 0 0 0 {name=l4 lab=GND}
C {devices/lab_pin.sym} -620 -80 0 0 {name=p1 lab=PD}
C {devices/lab_pin.sym} -180 -80 0 0 {name=p2 lab=IN}
C {devices/lab_pin.sym} -180 -40 0 0 {name=p3 lab=IREF}
C {devices/isource.sym} -400 -250 0 0 {name=IREF value=100u}
C {devices/res.sym} -320 -190 0 0 {name=RIREF m=1 value=1meg}
C {devices/capa.sym} -240 -190 0 0 {name=CIREF m=1 value=1p}
C {devices/gnd.sym} -320 -160 0 0 {name=l5 lab=GND}
C {devices/gnd.sym} -240 -160 0 0 {name=l6 lab=GND}
C {devices/lab_pin.sym} -440 -280 0 0 {name=p4 lab=VDD}
C {devices/lab_pin.sym} -440 -220 0 0 {name=p5 lab=IREF}
C {devices/lab_pin.sym} -40 -200 0 0 {name=p6 lab=VDD}
C {devices/vsource.sym} 300 -250 0 0 {name=VDD value=2.5 savecurrent=false}
C {devices/gnd.sym} 300 -220 0 0 {name=l7 lab=GND}
C {devices/lab_pin.sym} 260 -280 0 0 {name=p7 lab=VDD}
C {devices/gnd.sym} 0 180 0 0 {name=l8 lab=GND}
C {devices/lab_pin.sym} 180 -80 0 1 {name=p8 lab=OUTP}
C {devices/lab_pin.sym} 180 -40 0 1 {name=p9 lab=OUTN}
C {devices/res.sym} 300 -50 0 0 {name=RLOAD m=1 value=100}
C {devices/capa.sym} 380 -50 0 0 {name=CPADP m=1 value=50f}
C {devices/capa.sym} 300 10 0 0 {name=CPADN m=1 value=50f}
C {devices/gnd.sym} 380 -20 0 0 {name=l9 lab=GND}
C {devices/gnd.sym} 300 40 0 0 {name=l10 lab=GND}
C {devices/lab_pin.sym} -120 200 3 0 {name=p10 lab=LOWGAIN}
C {devices/lab_pin.sym} -80 200 3 0 {name=p11 lab=HOLD}
C {devices/lab_pin.sym} -40 200 3 0 {name=p12 lab=STANDBY}
C {devices/lab_pin.sym} -600 300 0 0 {name=p13 lab=LOWGAIN}
C {devices/lab_pin.sym} -440 300 0 0 {name=p14 lab=HOLD}
C {devices/lab_pin.sym} -280 300 0 0 {name=p15 lab=STANDBY}
C {devices/res.sym} -560 330 0 0 {name=RLOWGAIN m=1 value=50}
C {devices/res.sym} -400 330 0 0 {name=RHOLD m=1 value=50}
C {devices/res.sym} -240 330 0 0 {name=RSTANDBY m=1 value=50}
C {devices/gnd.sym} -560 360 0 0 {name=l11 lab=GND}
C {devices/gnd.sym} -400 360 0 0 {name=l12 lab=GND}
C {devices/gnd.sym} -240 360 0 0 {name=l13 lab=GND}
C {devices/code_shown.sym} -640 440 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib $::MODELS_NGSPICE/cornerMOShv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerHBT.lib hbt_typ
.lib $::MODELS_NGSPICE/cornerRES.lib res_typ
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
"}
C {devices/code_shown.sym} 120 200 0 0 {name=NGSPICE only_toplevel=true
value="
.temp 27
.options method=gear reltol=1e-4 rshunt=1e12
.control
save outp outn
tran 1p 4n 0 1p
let vdiff = v(outp) - v(outn)
* pulse at half height from 1.01 to 1.51 ns
meas tran base avg vdiff from=0.81n to=1.01n
meas tran settled avg vdiff from=1.36n to=1.51n
let level_mv = (settled - base) * 1e3
echo level_mv = $&level_mv
.endc
"}
