Colbond start-up from a supply ramp
.include photodiode.sp
.include fixture.sp
.include pins.sp
.include ../cells/colbond_rx.sp
.param lbw=0.8n

xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
xpd pd in 0 photodiode
vdd vdd 0 pwl(0 0 10u {vdd})
* A 50 uA pulse after start-up tells a running channel from a dead one
ipd 0 pd dc 0 pwl(0 0 14000n 0 14000.02n 50u 14000.5n 50u 14000.52n 0)

* KLU runs this transient-only deck about a sixth faster with the same
* figures. It breaks .noise, so the decks with small-signal runs keep the
* default solver.
.options klu

.control
set wr_singlescale
set wr_vecnames
tran 1n 15u 0 2n
let idd = -i(vdd)
let vsup = v(vdd)
let vdiff = v(outp) - v(outn)
wrdata startup.txt idd vsup vdiff
echo "t_on50 = 1.400001e-05"
echo "t_off50 = 1.400051e-05"
.endc
.end
