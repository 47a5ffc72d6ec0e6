.subckt dc_loop SENSEP SENSEN IN DIN VBN VDD VSS HLD HLDB SBY SBYB LG LGB

* SENSE FILTERS
xrfp SENSEP fp VSS rppd w=1u l=7.6u   ; 2 kohm; with the input gates near 150 MHz
xrfn SENSEN fn VSS rppd w=1u l=7.6u

* TRANSCONDUCTOR AND INTEGRATOR
* The cascodes hold both input drains at the same voltage, because the
* mismatch of those drains left up to 1 mV of systematic offset.
xmgt gm_tail VBN VSS VSS sg13_hv_nmos w=3u l=1u   ; 30 uA
xmgtl gm_tail vgl VSS VSS sg13_hv_nmos w=6u l=1u   ; 60 uA more in low gain
xmin1 gm_d1 fp gm_tail VSS sg13_hv_nmos w=60u l=3.4u ng=2   ; 200 um2 each, 1 mV sigma with the load
xmin2 gm_d2 fn gm_tail VSS sg13_hv_nmos w=60u l=3.4u ng=2
xmcas1 gm_mirror vcasc gm_d1 VSS sg13_hv_nmos w=80u l=1u ng=8
xmcas2 gm_out vcasc gm_d2 VSS sg13_hv_nmos w=80u l=1u ng=8
xmld1 gm_mirror gm_mirror VDD VDD sg13_hv_pmos w=6u l=2u   ; small, so the mirror pole sits above 60 MHz
xmld2 gm_out gm_mirror VDD VDD sg13_hv_pmos w=6u l=2u
xmsm gm_mirror SBYB VDD VDD sg13_hv_pmos w=0.5u l=0.5u   ; standby: mirror off, so gm_out does not float up to VDD
xcint vint VSS cap_cmim w=70.7u l=70.7u   ; 7.5 pF, step cut-off near 5 MHz at tt

* LOW-GAIN RATE
* Low gain takes 12 dB from the loop gain, so the transconductor gets three
* times its tail there, which brings the loop back within 1 us of a LOWGAIN
* change.
xmgl vgl LG VBN VSS sg13_hv_nmos w=1u l=0.5u
xmglz vgl LGB VSS VSS sg13_hv_nmos w=1u l=0.5u

* HOLD STEERING
* While the loop runs, gm_out drives the integrator through xsrn/xsrp. In
* hold it is steered into vfollow, which the follower keeps at the integrator
* voltage, so no charge collects on gm_out to reach vint when HOLD falls.
* Near 1.3 V neither device conducts well alone, so both switches are
* transmission gates. At 0.6u their resistance with the gm_out capacitance
* raised the loop's hump to 0.44 dB at ss_cold; at 3u it is 0.19 dB, and the
* edges move the output by under 0.7 mV.
* In standby xsrn/xsrp also keep vint apart from the unbiased transconductor.
xsrn gm_out run vint VSS sg13_hv_nmos w=3u l=0.5u
xsrp gm_out runb vint VDD sg13_hv_pmos w=3u l=0.5u
xshn gm_out runb vfollow VSS sg13_hv_nmos w=3u l=0.5u
xshp gm_out run vfollow VDD sg13_hv_pmos w=3u l=0.5u

* SWITCH PHASES
* run is high only with HOLD and STANDBY both low.
xmnp1 run_mid HLD VDD VDD sg13_hv_pmos w=2u l=0.5u
xmnp2 run SBY run_mid VDD sg13_hv_pmos w=2u l=0.5u
xmnn1 run HLD VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xmnn2 run SBY VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xmrn runb run VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xmrp runb run VDD VDD sg13_hv_pmos w=1.5u l=0.5u

* INTEGRATOR FOLLOWER
* A unity-gain OTA. Its 100 uA tail takes the whole 90 uA that the
* transconductor gives in low gain when a strong return saturates it.
xmft f_tail VBN VSS VSS sg13_hv_nmos w=10u l=1u   ; 100 uA
xmf1 f_mirror vint f_tail VSS sg13_hv_nmos w=10u l=1u
xmf2 vfollow vfollow f_tail VSS sg13_hv_nmos w=10u l=1u
xmfl1 f_mirror f_mirror VDD VDD sg13_hv_pmos w=10u l=1u
xmfl2 vfollow f_mirror VDD VDD sg13_hv_pmos w=10u l=1u
xmsf f_mirror SBYB VDD VDD sg13_hv_pmos w=0.5u l=0.5u

* STEERED CORRECTION PAIR
* I_T near 105 uA steered between IN and DIN. At 105 C IN sits at 0.75 V,
* so the pair, its 500 ohm degeneration and the tail must fit in that.
xrg vint vctl VSS rppd w=1u l=3u   ; the dc_loop bench opens it for its probe
xmc1 IN vctl s1 VSS sg13_hv_nmos w=14u l=1u ng=2   ; 7 fF on IN
xmc2 DIN vrefc s2 VSS sg13_hv_nmos w=14u l=1u ng=2
xrs1 s1 tail VSS rppd w=2u l=3.6u
xrs2 s2 tail VSS rppd w=2u l=3.6u
xmct tail VBN VSS VSS sg13_hv_nmos w=12u l=1u ng=2

* FIXED SINK ON IN
xmf IN VBN sf VSS sg13_hv_nmos w=3u l=1u   ; 23 uA
xrf sf VSS VSS rppd w=1u l=7.4u
xmfd DIN VSS VSS VSS sg13_hv_nmos w=3u l=1u   ; off; gives DIN the drain capacitance of xmf

* PAIR AND CASCODE REFERENCE
* xmr at half the width and current of a pair device at mid range, with twice
* its degeneration, puts vrefc where the tail sits near 0.3 V.
xmsd div_top SBY VDD VDD sg13_hv_pmos w=10u l=0.5u   ; 26 uA divider off in standby
xrtop div_top vcasc VSS rppd w=1u l=165u
xrmid vcasc vrefc VSS rppd w=1u l=30u
xmr vrefc vrefc ref_s VSS sg13_hv_nmos w=7u l=1u
xrr ref_s ref_tail VSS rppd w=1u l=3.6u
xrb ref_tail VSS VSS rppd w=1u l=66u
xcref vrefc VSS cap_cmim w=26u l=26u
xccasc vcasc VSS cap_cmim w=15u l=15u
.ends dc_loop
