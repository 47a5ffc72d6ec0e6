.subckt stage A Y VDD VSS
* a follower on a resistor
xq VDD A e VSS npn13G2 Nx=2
xr e Y VSS rppd w=1u l=2u
xqc Y e VSS VSS npn13G2 Nx=1
.ends stage
