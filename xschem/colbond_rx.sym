v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path colbond_rx.sym]]/../cells/colbond_rx.sp])"
}
V {}
S {}
E {}
L 4 -160 -140 160 -140 {}
L 4 160 -140 160 140 {}
L 4 160 140 -160 140 {}
L 4 -160 140 -160 -140 {}
L 4 -180 -80 -160 -80 {}
L 4 160 -80 180 -80 {}
L 4 160 -40 180 -40 {}
L 4 -180 -40 -160 -40 {}
L 4 -120 140 -120 160 {}
L 4 -80 140 -80 160 {}
L 4 -40 140 -40 160 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -182.5 -82.5 -177.5 -77.5 {name=IN dir=in}
B 5 177.5 -82.5 182.5 -77.5 {name=OUTP dir=out}
B 5 177.5 -42.5 182.5 -37.5 {name=OUTN dir=out}
B 5 -182.5 -42.5 -177.5 -37.5 {name=IREF dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=LOWGAIN dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=HOLD dir=in}
B 5 -42.5 157.5 -37.5 162.5 {name=STANDBY dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {IN} -155 -87 0 0 0.2 0.2 {}
T {IREF} -155 -47 0 0 0.2 0.2 {}
T {OUTP} 155 -87 0 1 0.2 0.2 {}
T {OUTN} 155 -47 0 1 0.2 0.2 {}
T {LOWGAIN} -127 135 3 0 0.2 0.2 {}
T {HOLD} -87 135 3 0 0.2 0.2 {}
T {STANDBY} -47 135 3 0 0.2 0.2 {}
T {VDD} -7 -135 3 1 0.2 0.2 {}
T {VSS} -7 135 3 0 0.2 0.2 {}
T {@symname} 155 100 0 1 0.3 0.3 {}
T {@name} 160 -165 0 1 0.2 0.2 {}
