.subckt post_amp INP INN OUTP OUTN VBN VDD VSS LG LGB SBY SBYB

* STAGE 1
* Each side of the input pair is two instances, so that their area mismatch
* draws average. The cascodes on VDD keep the Miller capacitance off the TIA
* loads. The input devices then see Vce = VDD - INP, 0.43 V at ss_cold.
xq1pa c1n INP e1p VSS npn13G2 Nx=1
xq1pb c1n INP e1p VSS npn13G2 Nx=1
xq1na c1p INN e1n VSS npn13G2 Nx=1
xq1nb c1p INN e1n VSS npn13G2 Nx=1
xq1cp n1p VDD c1p VSS npn13G2 Nx=2
xq1cn n1n VDD c1n VSS npn13G2 Nx=2
xre1p e1p t1 VSS rppd w=2.5u l=1.2u   ; 150 ohm, heavy degeneration holds C_IN near 7.5 fF
xre1n e1n t1 VSS rppd w=2.5u l=1.2u
xm1 t1 VBN VSS VSS sg13_hv_nmos w=125u l=1u ng=25   ; 1.25 mA
xrs1p VDD s1p VSS rsil w=2u l=45.05u   ; rsil share of the load rises with temperature like 1/gm
xrl1p s1p n1p VSS rppd w=2u l=1.45u
xrs1n VDD s1n VSS rsil w=2u l=45.05u
xrl1n s1n n1n VSS rppd w=2u l=1.45u

* FOLLOWERS AND ACTIVE FEEDBACK 1
* Resistor sinks keep the follower outputs light, because an HV NMOS drain
* adds about 0.5 fF per um. The stage 2 and feedback tails sit two Vbe below
* the stage 1 load, which holds its drop to leave 0.30 V there at ss_cold.
xqe1p VDD n1p d1p VSS npn13G2 Nx=3
xqe1n VDD n1n d1n VSS npn13G2 Nx=3
xrd1p d1p VSS VSS rppd w=1u l=5.56u   ; 1.5 kohm, 0.9 mA
xrd1n d1n VSS VSS rppd w=1u l=5.56u
xbk1p d1p f1p VSS rsil w=2u l=0.5u   ; 6 ohm; the post_amp_loop bench opens these for its probes
xbk1n d1n f1n VSS rsil w=2u l=0.5u
xqf1p n1p f1p g1p VSS npn13G2 Nx=1
xqf1n n1n f1n g1n VSS npn13G2 Nx=1
xrf1p g1p u1 VSS rppd w=1u l=1.74u   ; loop gain near 0.5
xrf1n g1n u1 VSS rppd w=1u l=1.74u
xmf1 u1 VBN VSS VSS sg13_hv_nmos w=20u l=1u ng=4   ; 0.20 mA

* STAGE 2
xq2p n2n d1p e2p VSS npn13G2 Nx=7   ; low current density keeps Vbe and re down
xq2n n2p d1n e2n VSS npn13G2 Nx=7
xre2p e2p t2 VSS rppd w=12u l=1.12u
xre2n e2n t2 VSS rppd w=12u l=1.12u
xm2 t2 VBN VSS VSS sg13_hv_nmos w=200u l=1u ng=40   ; 2.00 mA, lowest sink: 0.31 V at ss_cold
xce2 e2p e2n cap_cmim w=8.51u l=8.51u   ; 110 fF; its emitter zero sets the ff_cold peaking
xrs2p VDD s2p VSS rsil w=2u l=28.08u
xrl2p s2p n2p VSS rppd w=3u l=1.11u
xrs2n VDD s2n VSS rsil w=2u l=28.08u
xrl2n s2n n2n VSS rppd w=3u l=1.11u

* FOLLOWERS AND ACTIVE FEEDBACK 2
xqe2p VDD n2p d2p VSS npn13G2 Nx=3
xqe2n VDD n2n d2n VSS npn13G2 Nx=3
xrd2p d2p VSS VSS rppd w=1u l=4.59u   ; 1.25 kohm, 1.0 mA
xrd2n d2n VSS VSS rppd w=1u l=4.59u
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

* WIRE LOADS
xw1p n1p VSS cparasitic c=2f
xw1n n1n VSS cparasitic c=2f
xw2p n2p VSS cparasitic c=2f
xw2n n2n VSS cparasitic c=2f
xw3p OUTP VSS cparasitic c=2f
xw3n OUTN VSS cparasitic c=2f
.ends post_amp
