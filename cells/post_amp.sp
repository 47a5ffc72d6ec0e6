.subckt post_amp INP INN OUTP OUTN VBN VDD VSS

* STAGE 1
* Each side of the input pair is two instances, so their mismatch draws
* average. The cascodes on VDD keep the Miller capacitance off the TIA loads.
xq1pa c1n INP e1p VSS npn13G2 Nx=1
xq1pb c1n INP e1p VSS npn13G2 Nx=1
xq1na c1p INN e1n VSS npn13G2 Nx=1
xq1nb c1p INN e1n VSS npn13G2 Nx=1
xq1cp n1p VDD c1p VSS npn13G2 Nx=2
xq1cn n1n VDD c1n VSS npn13G2 Nx=2
xre1p e1p t1 VSS rppd w=2.5u l=1.25u   ; heavy degeneration holds C_IN near 8 fF
xre1n e1n t1 VSS rppd w=2.5u l=1.25u
xm1 t1 VBN VSS VSS sg13_hv_nmos w=130u l=1u ng=26   ; 1.30 mA
xrs1p VDD s1p VSS rsil w=2u l=2.31u   ; silicided share of the load rises with temperature like 1/gm
xrl1p s1p n1p VSS rppd w=2u l=2.6u
xrs1n VDD s1n VSS rsil w=2u l=2.31u
xrl1n s1n n1n VSS rppd w=2u l=2.6u

* FOLLOWERS AND ACTIVE FEEDBACK 1
* The resistor sinks keep the follower outputs light. Two Vbe below the load
* the feedback tail sees about 0.35 V at ss_cold, which sets the stage 1 drop.
xqe1p VDD n1p d1p VSS npn13G2 Nx=3
xqe1n VDD n1n d1n VSS npn13G2 Nx=3
xrd1p d1p VSS VSS rppd w=1u l=20.19u
xrd1n d1n VSS VSS rppd w=1u l=20.19u
xbk1p d1p f1p VSS rsil w=2u l=0.5u   ; 6 ohm; the post_amp_loop bench opens these for its probes
xbk1n d1n f1n VSS rsil w=2u l=0.5u
xqf1p n1p f1p g1p VSS npn13G2 Nx=1
xqf1n n1n f1n g1n VSS npn13G2 Nx=1
xrf1p g1p u1 VSS rppd w=1.25u l=3.81u
xrf1n g1n u1 VSS rppd w=1.25u l=3.81u
xmf1 u1 VBN VSS VSS sg13_hv_nmos w=45u l=1u ng=9   ; 0.45 mA

* STAGE 2
xq2p n2n d1p e2p VSS npn13G2 Nx=7
xq2n n2p d1n e2n VSS npn13G2 Nx=7
xre2p e2p t2 VSS rppd w=12u l=1.12u
xre2n e2n t2 VSS rppd w=12u l=1.12u
xm2 t2 VBN VSS VSS sg13_hv_nmos w=210u l=1u ng=42   ; 2.10 mA
xce2 e2p e2n cap_cmim w=4.17u l=4.17u   ; emitter zero lifts the stage 2 roll-off
xrs2p VDD s2p VSS rsil w=2u l=26.4u   ; silicided share of the load rises with temperature like 1/gm
xrl2p s2p n2p VSS rppd w=3u l=1.18u
xrs2n VDD s2n VSS rsil w=2u l=26.4u
xrl2n s2n n2n VSS rppd w=3u l=1.18u

* FOLLOWERS AND ACTIVE FEEDBACK 2
xqe2p VDD n2p d2p VSS npn13G2 Nx=3
xqe2n VDD n2n d2n VSS npn13G2 Nx=3
xrd2p d2p VSS VSS rppd w=1u l=11.73u
xrd2n d2n VSS VSS rppd w=1u l=11.73u
xbk2p d2p f2p VSS rsil w=2u l=0.5u
xbk2n d2n f2n VSS rsil w=2u l=0.5u
xqf2p n2p f2p g2p VSS npn13G2 Nx=1
xqf2n n2n f2n g2n VSS npn13G2 Nx=1
xrf2p g2p u2 VSS rppd w=9.25u l=3.15u
xrf2n g2n u2 VSS rppd w=9.25u l=3.15u
xmf2 u2 VBN VSS VSS sg13_hv_nmos w=30u l=1u ng=6   ; 0.30 mA

* STAGE 3
xq3p OUTN d2p e3p VSS npn13G2 Nx=6
xq3n OUTP d2n e3n VSS npn13G2 Nx=6
xre3p e3p t3 VSS rppd w=15u l=1.3u
xre3n e3n t3 VSS rppd w=15u l=1.3u
xm3 t3 VBN VSS VSS sg13_hv_nmos w=355u l=1u ng=71   ; 3.55 mA
xce3 e3p e3n cap_cmim w=1.14u l=1.14u
xrs3p VDD s3p VSS rsil w=2u l=11.92u   ; silicided share of the load rises with temperature like 1/gm
xrl3p s3p OUTP VSS rppd w=4u l=2.11u
xrs3n VDD s3n VSS rsil w=2u l=11.92u
xrl3n s3n OUTN VSS rppd w=4u l=2.11u

* ACTIVE FEEDBACK 3
* A follower here would put the feedback tail under 0.2 V at ss_cold, so the
* feedback pair is driven through base resistors and its input capacitance
* gives the delay instead.
xrb3p OUTP b3p VSS rppd w=1u l=11.35u
xrb3n OUTN b3n VSS rppd w=1u l=11.35u
xbk3p b3p f3p VSS rsil w=2u l=0.5u
xbk3n b3n f3n VSS rsil w=2u l=0.5u
xqf3p OUTP f3p g3p VSS npn13G2 Nx=1
xqf3n OUTN f3n g3n VSS npn13G2 Nx=1
xrf3p g3p u3 VSS rppd w=1.25u l=3.30u
xrf3n g3n u3 VSS rppd w=1.25u l=3.30u
xmf3 u3 VBN VSS VSS sg13_hv_nmos w=90u l=1u ng=18   ; 0.90 mA

* WIRE LOADS
xw1p n1p VSS cparasitic c=2f
xw1n n1n VSS cparasitic c=2f
xw2p n2p VSS cparasitic c=2f
xw2n n2n VSS cparasitic c=2f
xw3p OUTP VSS cparasitic c=2f
xw3n OUTN VSS cparasitic c=2f
.ends post_amp
