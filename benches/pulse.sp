Colbond channel pulse response
.include photodiode.sp
.include fixture.sp
.include pins.sp
.include ../cells/colbond_rx.sp
.param lbw=0.8n ipk=50u

xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
xpd pd in 0 photodiode
vdd vdd 0 {vdd}
* ipk (50 uA) then a tenth of it, each 500 ps wide at half height with 20 ps
* edges. The small pulse waits until the tail window 2 ns after the large one
* is over. Low gain runs it at 200 uA.
ipd 0 pd dc 0 pwl(0 0 0.3n 0 0.32n {ipk} 0.8n {ipk} 0.82n 0 3.15n 0 3.17n {ipk/10} 3.65n {ipk/10} 3.67n 0)

.save v(outp) v(outn)
.include stress_nodes.sp

* KLU runs this transient-only deck about a sixth faster with the same
* figures. It breaks .noise, so the decks with small-signal runs keep the
* default solver.
.options klu

.control
set wr_singlescale
set wr_vecnames
listing e
tran 1p 3.7n
let vdiff = v(outp) - v(outn)
wrdata pulse.txt vdiff
wrdata nodes.txt all
echo "t_on50 = 3.1e-10"
echo "t_off50 = 8.1e-10"
echo "t_on5 = 3.16e-09"
echo "t_off5 = 3.66e-09"
.endc
.end
