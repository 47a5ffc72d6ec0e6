Colbond block responses for the model fit
.include fixture.sp
.include pins.sp
.include ../cells/colbond_rx.sp

* The channel biases every block. A test current drives IN with no
* photodiode, so the ratios of node voltages give each block's own transfer
* with its real load: the core from IN to the R_F return, the post amplifier
* and buffer from that return to the output.
xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
vdd vdd 0 {vdd}
itest 0 in dc 0 ac 1
iout outn outp dc 0 ac 0

.include model_pulses.sp

.control
set vint = xdut.xch.xloop.vint
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let vin0_v = v(in)
let vcm_v = (v(outp) + v(outn))/2
let viref_v = v(iref)
let idd_ma = -i(vdd)*1e3
print vin0_v vcm_v viref_v idd_ma

* SMALL SIGNAL FROM IN
ac dec 20 10k 100g
let vfb = v(xdut.xch.xtia.m_e2)
let vout = v(outp) - v(outn)
wrdata blocks_ac.txt v(in) vfb vout

* OUTPUT IMPEDANCE
alter itest acmag = 0
alter iout acmag = 1
ac dec 10 100meg 30g
let zout = v(outp) - v(outn)
wrdata blocks_zout.txt zout
alter iout acmag = 0
alter itest acmag = 1

* LARGE SIGNAL
* Only the settled level of each pulse is read, so 10 ps steps do. Steps
* of 2 ps gave the fitted limits and the model rows within a tenth of their
* margins at tt and ff_cold, in 2.6 times the time.
tran 10p 22n
let vfb = v(xdut.xch.xtia.m_e2)
let vout = v(outp) - v(outn)
wrdata blocks_tran.txt v(in) vfb vout

* CORRECTION RANGE
* The steered pair moves its tail current towards IN as DC photocurrent
* rises, and the range ends where IN takes all of it. A sweep out to that
* end stops on convergence at ff_cold, so two operating points give the slope.
save all @n.xdut.xch.xloop.xmc1.nsg13_hv_nmos[ids] @n.xdut.xch.xloop.xmc2.nsg13_hv_nmos[ids]
op
let ia = @n.xdut.xch.xloop.xmc1.nsg13_hv_nmos[ids]
let ib = @n.xdut.xch.xloop.xmc2.nsg13_hv_nmos[ids]
let corr_ia0_ua = ia*1e6
let corr_it_ua = (ia + ib)*1e6
print corr_ia0_ua corr_it_ua
alter itest dc = 50u
op
let ia = @n.xdut.xch.xloop.xmc1.nsg13_hv_nmos[ids]
let corr_ia50_ua = ia*1e6
print corr_ia50_ua
alter itest dc = 0
.endc
.include op_check.sp
.end
