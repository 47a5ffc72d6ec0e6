.include stage.sp

.subckt colbond_rx IN OUTP OUTN IREF LOWGAIN HOLD STANDBY VDD VSS
xa IN mid VDD VSS stage   ; the first stage
xb mid OUTP VDD VSS stage
xm OUTN IREF VSS VSS sg13_hv_nmos w=2u l=1u
.ends colbond_rx
