.subckt tia_pair IN RFM DIN RFD TOUT TREF VTIA VCAS VSS
* RFM and RFD are the feedback-resistor returns. The channel top ties them to
* IN and DIN; the loop-gain bench opens them there to insert its probe.

* MAIN CORE
xq1a m_c1 IN VSS VSS npn13G2 Nx=3   ; Q1 split in two draws, 0.32 mA per emitter
xq1b m_c1 IN VSS VSS npn13G2 Nx=3   ; Nx=6 in all keeps re near 5 ohm for A near 7
xq1c TOUT VCAS m_c1 VSS npn13G2 Nx=3   ; cascode, small for the TOUT pole
xrc VTIA TOUT VSS rppd w=2u l=0.85u   ; Rc 145 ohm
xq2a VTIA TOUT m_e2 VSS npn13G2 Nx=1   ; collector on VTIA, not VDD, for Vce below 1.6 V
xq2b VTIA TOUT m_e2 VSS npn13G2 Nx=1   ; small, its base capacitance loads TOUT
xr2 m_e2 VSS VSS rppd w=1u l=3u   ; 850 ohm sink; an HV NMOS sink's drain cut the loop margin to 40 degrees
xrf m_e2 RFM VSS rppd w=2u l=4u   ; R_F 560 ohm, R_IN = R_F/(1+A) near 65 ohm

* DUMMY CORE
xd1a d_c1 DIN VSS VSS npn13G2 Nx=3
xd1b d_c1 DIN VSS VSS npn13G2 Nx=3
xd1c TREF VCAS d_c1 VSS npn13G2 Nx=3
xdrc VTIA TREF VSS rppd w=2u l=0.85u
xd2a VTIA TREF d_e2 VSS npn13G2 Nx=1
xd2b VTIA TREF d_e2 VSS npn13G2 Nx=1
xdr2 d_e2 VSS VSS rppd w=1u l=3u
xdrf d_e2 RFD VSS rppd w=2u l=4u
xcpad DIN VSS cap_cmim w=5.77u l=5.77u   ; 50 fF, stands for the far bond pad on IN

.ends tia_pair
