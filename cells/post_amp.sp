.subckt post_amp INP INN OUTP OUTN VBN VDD VSS LG LGB SBY SBYB

* STAGE 1
* Each side of the input pair is two instances, so that their area mismatch
* draws average. The cascodes keep the Miller capacitance off the TIA loads,
* with their bases on VDD except in standby. The input devices then see
* Vce = VDD - INP, 0.43 V at ss_cold.
xq1pa c1n INP e1p VSS npn13G2 Nx=1
xq1pb c1n INP e1p VSS npn13G2 Nx=1
xq1na c1p INN e1n VSS npn13G2 Nx=1
xq1nb c1p INN e1n VSS npn13G2 Nx=1
xq1cp n1p cb c1p VSS npn13G2 Nx=2
xq1cn n1n cb c1n VSS npn13G2 Nx=2
xre1p e1p t1 VSS rppd w=2.5u l=1.2u   ; 150 ohm, heavy degeneration holds C_IN near 7.5 fF
xre1n e1n t1 VSS rppd w=2.5u l=1.2u
xm1 t1 vg1 VSS VSS sg13_hv_nmos w=125u l=1u ng=25   ; 1.25 mA
xrs1p VDD s1p VSS rsil w=2u l=45.05u   ; rsil share of the load rises with temperature like 1/gm
xrl1p s1p n1p VSS rppd w=2u l=1.45u
xrs1n VDD s1n VSS rsil w=2u l=45.05u
xrl1n s1n n1n VSS rppd w=2u l=1.45u

* FOLLOWERS AND ACTIVE FEEDBACK 1
* Resistor sinks keep the follower outputs light, because an HV NMOS drain
* adds about 0.5 fF per um. The stage 2 and feedback tails sit two Vbe below
* the stage 1 load, which holds its drop to leave 0.30 V there at ss_cold.
* The foot switches open the sinks in standby. They sit at the VSS end, where
* their drains hide behind the resistors.
xqe1p VDD n1p d1p VSS npn13G2 Nx=3
xqe1n VDD n1n d1n VSS npn13G2 Nx=3
xrd1p d1p k1p VSS rppd w=1u l=5.19u   ; 1.5 kohm with its foot switch, 0.9 mA
xrd1n d1n k1n VSS rppd w=1u l=5.19u
xmk1p k1p foot VSS VSS sg13_hv_nmos w=20u l=0.5u ng=4   ; 95 ohm, off in standby
xmk1n k1n foot VSS VSS sg13_hv_nmos w=20u l=0.5u ng=4
xbk1p d1p f1p VSS rsil w=2u l=0.5u   ; 6 ohm; the post_amp_loop bench opens these for its probes
xbk1n d1n f1n VSS rsil w=2u l=0.5u
xqf1p n1p f1p g1p VSS npn13G2 Nx=1
xqf1n n1n f1n g1n VSS npn13G2 Nx=1
xrf1p g1p u1 VSS rppd w=1u l=1.74u   ; loop gain near 0.5
xrf1n g1n u1 VSS rppd w=1u l=1.74u
xmf1 u1 VBN VSS VSS sg13_hv_nmos w=20u l=1u ng=4   ; 0.20 mA
xmf1l u1 vg2l VSS VSS sg13_hv_nmos w=20u l=1u ng=4   ; in low gain, so the pair stays linear at 200 uA

* STAGE 2
* LG moves the tail current from the main pair to a low-gain pair on the same
* loads, so the load drop and every later operating point stay put. Only the
* sink gates are switched.
xq2p n2n d1p e2p VSS npn13G2 Nx=7   ; low current density keeps Vbe and re down
xq2n n2p d1n e2n VSS npn13G2 Nx=7
xre2p e2p t2 VSS rppd w=12u l=1.12u
xre2n e2n t2 VSS rppd w=12u l=1.12u
xm2 t2 vg2 VSS VSS sg13_hv_nmos w=200u l=1u ng=40   ; 2.00 mA, lowest sink: 0.31 V at ss_cold
xce2 e2p e2n cap_cmim w=8.51u l=8.51u   ; 110 fF; its emitter zero sets the ff_cold peaking
xrs2p VDD s2p VSS rsil w=2u l=28.08u
xrl2p s2p n2p VSS rppd w=3u l=1.11u
xrs2n VDD s2n VSS rsil w=2u l=28.08u
xrl2n s2n n2n VSS rppd w=3u l=1.11u

* LOW-GAIN PAIR
* Each emitter has a sink of its own and the degeneration lies between them,
* because 1 mA through a common-tail resistor would leave that sink in triode
* at ss_cold. The base resistors and the capacitor across the bases roll off
* the TIA ringing, which grows at 200 uA. With the follower's output and the
* high rppd sheet of the slow corners, the base resistor gives the drive of
* the specification's low-impedance base, under 1 kohm, only if it is well
* under 900 ohm. Two emitters load d1p and n2p less in high gain than three.
xrb2lp d1p r2lp VSS rppd w=1u l=2.1u   ; 610 ohm: the drive is 0.72 kohm at ss_hot, extracted
xrb2ln d1n r2ln VSS rppd w=1u l=2.1u
xbk2lp r2lp b2lp VSS rsil w=2u l=0.5u   ; 6 ohm; the base_drive bench opens these to read the drive
xbk2ln r2ln b2ln VSS rsil w=2u l=0.5u
xcb2l b2lp b2ln cap_cmim w=1.95u l=1.95u   ; 6 fF, more costs bandwidth at ss_hot
xq2lp n2n b2lp e2lp VSS npn13G2 Nx=2
xq2ln n2p b2ln e2ln VSS npn13G2 Nx=2
xre2l e2lp e2ln VSS rppd w=2u l=2.98u   ; 410 ohm, 12 dB under the main pair
xm2lp e2lp vg2l VSS VSS sg13_hv_nmos w=50u l=0.5u ng=10   ; 1.00 mA each, short for less drain capacitance
xm2ln e2ln vg2l VSS VSS sg13_hv_nmos w=50u l=0.5u ng=10

* TAIL STEERING
xmg2 vg2 LGB VBN VSS sg13_hv_nmos w=2u l=0.5u   ; carries no DC, with the gate it filters VBN
xmg2z vg2 LG VSS VSS sg13_hv_nmos w=1u l=0.5u
xmg2l vg2l LG VBN VSS sg13_hv_nmos w=2u l=0.5u
xmg2lz vg2l LGB VSS VSS sg13_hv_nmos w=1u l=0.5u

* FOLLOWERS AND ACTIVE FEEDBACK 2
xqe2p VDD n2p d2p VSS npn13G2 Nx=3
xqe2n VDD n2n d2n VSS npn13G2 Nx=3
xrd2p d2p k2p VSS rppd w=1u l=4.22u   ; 1.25 kohm with its foot switch, 1.0 mA
xrd2n d2n k2n VSS rppd w=1u l=4.22u
xmk2p k2p foot VSS VSS sg13_hv_nmos w=20u l=0.5u ng=4
xmk2n k2n foot VSS VSS sg13_hv_nmos w=20u l=0.5u ng=4
xbk2p d2p f2p VSS rsil w=2u l=0.5u
xbk2n d2n f2n VSS rsil w=2u l=0.5u
xqf2p n2p f2p g2p VSS npn13G2 Nx=1
xqf2n n2n f2n g2n VSS npn13G2 Nx=1
xrf2p g2p u2 VSS rppd w=2u l=1.09u
xrf2n g2n u2 VSS rppd w=2u l=1.09u
xmf2 u2 VBN VSS VSS sg13_hv_nmos w=25u l=1u ng=5   ; 0.25 mA

* STAGE 3
* I_tail R_L is 0.68 V.
xq3p OUTN d2p e3p VSS npn13G2 Nx=6
xq3n OUTP d2n e3n VSS npn13G2 Nx=6
xre3p e3p t3 VSS rppd w=15u l=1.3u
xre3n e3n t3 VSS rppd w=15u l=1.3u
xm3 t3 VBN VSS VSS sg13_hv_nmos w=345u l=1u ng=69   ; 3.45 mA
xrs3p VDD s3p VSS rsil w=2u l=11.16u
xrl3p s3p OUTP VSS rppd w=4u l=2.15u
xrs3n VDD s3n VSS rsil w=2u l=11.16u
xrl3n s3n OUTN VSS rppd w=4u l=2.15u

* ACTIVE FEEDBACK 3
* A follower here would put the feedback tail under 0.2 V at ss_cold, so the
* pair is driven through base resistors and its input capacitance gives the
* delay instead. Its Vce is one Vbe, inside the 1.6 V limit for such bases.
xrb3p OUTP b3p VSS rppd w=1u l=14.05u   ; 3.7 kohm
xrb3n OUTN b3n VSS rppd w=1u l=14.05u
xbk3p b3p f3p VSS rsil w=2u l=0.5u
xbk3n b3n f3n VSS rsil w=2u l=0.5u
xqf3p OUTP f3p g3p VSS npn13G2 Nx=1
xqf3n OUTN f3n g3n VSS npn13G2 Nx=1
xrf3p g3p u3 VSS rppd w=1u l=2.2u
xrf3n g3n u3 VSS rppd w=1u l=2.2u
xmf3 u3 VBN VSS VSS sg13_hv_nmos w=80u l=1u ng=16   ; 0.80 mA

* CASCODE BASE LINE
* In standby the line drops to 0.62 VDD, so that the input devices and the
* cascodes split VDD below 1.6 V each while the TIA outputs fall to 0 V. The
* divider only draws current in standby.
xmcb cb cbhold VDD VDD sg13_hv_pmos w=10u l=0.5u ng=2   ; carries only the cascode base current
xccb VDD cb cap_cmim w=8u l=8u   ; 96 fF, holds the bases to VDD at high frequency
* The divider is drawn as straight 25 um strips in series: 19 strips make
* rcb1 (475 um, 250 kohm) and 31 make rcb2 (775 um, 400 kohm, 3.8 uA at 2.5 V).
xrcb1_1 VDD cba1 VSS rppd w=0.5u l=25u
xrcb1_2 cba1 cba2 VSS rppd w=0.5u l=25u
xrcb1_3 cba2 cba3 VSS rppd w=0.5u l=25u
xrcb1_4 cba3 cba4 VSS rppd w=0.5u l=25u
xrcb1_5 cba4 cba5 VSS rppd w=0.5u l=25u
xrcb1_6 cba5 cba6 VSS rppd w=0.5u l=25u
xrcb1_7 cba6 cba7 VSS rppd w=0.5u l=25u
xrcb1_8 cba7 cba8 VSS rppd w=0.5u l=25u
xrcb1_9 cba8 cba9 VSS rppd w=0.5u l=25u
xrcb1_10 cba9 cba10 VSS rppd w=0.5u l=25u
xrcb1_11 cba10 cba11 VSS rppd w=0.5u l=25u
xrcb1_12 cba11 cba12 VSS rppd w=0.5u l=25u
xrcb1_13 cba12 cba13 VSS rppd w=0.5u l=25u
xrcb1_14 cba13 cba14 VSS rppd w=0.5u l=25u
xrcb1_15 cba14 cba15 VSS rppd w=0.5u l=25u
xrcb1_16 cba15 cba16 VSS rppd w=0.5u l=25u
xrcb1_17 cba16 cba17 VSS rppd w=0.5u l=25u
xrcb1_18 cba17 cba18 VSS rppd w=0.5u l=25u
xrcb1_19 cba18 cb VSS rppd w=0.5u l=25u
xrcb2_1 cb cbb1 VSS rppd w=0.5u l=25u
xrcb2_2 cbb1 cbb2 VSS rppd w=0.5u l=25u
xrcb2_3 cbb2 cbb3 VSS rppd w=0.5u l=25u
xrcb2_4 cbb3 cbb4 VSS rppd w=0.5u l=25u
xrcb2_5 cbb4 cbb5 VSS rppd w=0.5u l=25u
xrcb2_6 cbb5 cbb6 VSS rppd w=0.5u l=25u
xrcb2_7 cbb6 cbb7 VSS rppd w=0.5u l=25u
xrcb2_8 cbb7 cbb8 VSS rppd w=0.5u l=25u
xrcb2_9 cbb8 cbb9 VSS rppd w=0.5u l=25u
xrcb2_10 cbb9 cbb10 VSS rppd w=0.5u l=25u
xrcb2_11 cbb10 cbb11 VSS rppd w=0.5u l=25u
xrcb2_12 cbb11 cbb12 VSS rppd w=0.5u l=25u
xrcb2_13 cbb12 cbb13 VSS rppd w=0.5u l=25u
xrcb2_14 cbb13 cbb14 VSS rppd w=0.5u l=25u
xrcb2_15 cbb14 cbb15 VSS rppd w=0.5u l=25u
xrcb2_16 cbb15 cbb16 VSS rppd w=0.5u l=25u
xrcb2_17 cbb16 cbb17 VSS rppd w=0.5u l=25u
xrcb2_18 cbb17 cbb18 VSS rppd w=0.5u l=25u
xrcb2_19 cbb18 cbb19 VSS rppd w=0.5u l=25u
xrcb2_20 cbb19 cbb20 VSS rppd w=0.5u l=25u
xrcb2_21 cbb20 cbb21 VSS rppd w=0.5u l=25u
xrcb2_22 cbb21 cbb22 VSS rppd w=0.5u l=25u
xrcb2_23 cbb22 cbb23 VSS rppd w=0.5u l=25u
xrcb2_24 cbb23 cbb24 VSS rppd w=0.5u l=25u
xrcb2_25 cbb24 cbb25 VSS rppd w=0.5u l=25u
xrcb2_26 cbb25 cbb26 VSS rppd w=0.5u l=25u
xrcb2_27 cbb26 cbb27 VSS rppd w=0.5u l=25u
xrcb2_28 cbb27 cbb28 VSS rppd w=0.5u l=25u
xrcb2_29 cbb28 cbb29 VSS rppd w=0.5u l=25u
xrcb2_30 cbb29 cbb30 VSS rppd w=0.5u l=25u
xrcb2_31 cbb30 cbs VSS rppd w=0.5u l=25u
xmcbs cbs cbhold VSS VSS sg13_hv_nmos w=1u l=0.5u

* WAKE-UP ORDER
* At wake-up the tails return with VBN well before VTIA lifts the TIA
* outputs. Until cbhold has run down, stage 1 keeps its tail off and its
* cascode line on the divider, so neither device carries current across a
* stressed Vce. The run-down starts with VBN, because its sink is biased
* from it.
xmhu cbhold SBYB VDD VDD sg13_hv_pmos w=2u l=0.5u   ; up at once in standby
xmhd cbhold VBN VSS VSS sg13_hv_nmos w=1u l=5u   ; about 2 uA
xchd cbhold VSS cap_cmim w=14u l=14u   ; 0.3 pF
xmhin cbrun cbhold VSS VSS sg13_hv_nmos w=1u l=0.5u
xmhip cbrun cbhold VDD VDD sg13_hv_pmos w=3u l=0.5u
xmt1 vg1 cbrun VBN VSS sg13_hv_nmos w=2u l=0.5u   ; carries no DC, so VBN is not loaded
xmt1z vg1 cbhold VSS VSS sg13_hv_nmos w=1u l=0.5u

* The follower sinks open 70 to 85 ns after STANDBY rises, well after VBN
* has stopped the tails (12 ns), so that no follower stops while the stage
* after it still holds its collectors up.
xmfu foot SBY VDD VDD sg13_hv_pmos w=4u l=0.5u
xmfd foot SBY VSS VSS sg13_hv_nmos w=0.5u l=10u
xcfd foot VSS cap_cmim w=8u l=8u   ; 0.1 pF beside the switch gates
.ends post_amp
