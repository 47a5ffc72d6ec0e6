.subckt bias IREF VTIA VCAS VBN VDD VSS SBY SBYB

* IREF MIRROR AND VBN
* The mirrors use l=2u, because at l=1u channel-length modulation put VBN
* up to 15 mV above its definition at the fast corners.
xmiref IREF IREF siref VSS sg13_hv_nmos w=40u l=2u ng=4   ; IREF near 0.9 V
xmicopy pmirror IREF scopy VSS sg13_hv_nmos w=20u l=2u ng=2   ; 50 uA
xmpref pmirror pmirror VDD VDD sg13_hv_pmos w=20u l=2u ng=2
xmpvbn VBN pmirror VDD VDD sg13_hv_pmos w=20u l=2u ng=2
xmvbn VBN VBN VSS VSS sg13_hv_nmos w=5u l=1u   ; one 5u finger of the VBN reference at 50 uA
xcvbn VBN VSS cap_cmim w=50u l=50u   ; 3.8 pF

* PTAT CORE
* 1:8 emitter area in separate instances, so the area draws average out.
* The layout rings the two unit devices with the eight Nx=2 devices.
* The HV NMOS cascodes hold xqb at Vce near Vbe, because its collector
* would otherwise sit 1.8 V above VSS at 2.625 V with its base above 1 kohm.
xmpa casc pptat VDD VDD sg13_hv_pmos w=20u l=1u ng=2
xmpb pptat pptat VDD VDD sg13_hv_pmos w=20u l=1u ng=2
xmca casc casc qb VSS sg13_hv_nmos w=40u l=1u ng=4
xmcb pptat casc qc VSS sg13_hv_nmos w=40u l=1u ng=4
xqa1 qb qb VSS VSS npn13G2 Nx=1
xqa2 qb qb VSS VSS npn13G2 Nx=1
xqb1 qc qb qe VSS npn13G2 Nx=2
xqb2 qc qb qe VSS npn13G2 Nx=2
xqb3 qc qb qe VSS npn13G2 Nx=2
xqb4 qc qb qe VSS npn13G2 Nx=2
xqb5 qc qb qe VSS npn13G2 Nx=2
xqb6 qc qb qe VSS npn13G2 Nx=2
xqb7 qc qb qe VSS npn13G2 Nx=2
xqb8 qc qb qe VSS npn13G2 Nx=2
xrptat qe VSS VSS rppd w=1u l=7.55u   ; 2.0 kohm, 28 uA; sets Q1 to 0.32 mA per emitter at tt

* PTAT START-UP
* While the core's copy into running is below the 12 uA of xmnkick, the
* switch injects 10 uA from the IREF mirror into casc. Once the core runs,
* running rises to VDD and the switch is off.
xmpstart inject pmirror VDD VDD sg13_hv_pmos w=4u l=2u
xmpswitch casc running inject VDD sg13_hv_pmos w=2u l=1u
xmprun running pptat VDD VDD sg13_hv_pmos w=20u l=1u ng=2
xmnkick running VBN VSS VSS sg13_hv_nmos w=1u l=1u

* VCAS
* Two Vbe at 56 uA per emitter sit 0.13 V below Q1 plus Q1c, and xrv adds
* back 31 mV, so Q1 keeps Vce near Vbe - 0.1 V over temperature.
xmpcas VCAS pptat VDD VDD sg13_hv_pmos w=40u l=1u ng=4   ; 56 uA
xqv1 VCAS VCAS vcas_mid VSS npn13G2 Nx=1
xqv2 vcas_mid vcas_mid vcas_low VSS npn13G2 Nx=1
xrv vcas_low VSS VSS rppd w=1u l=1.9u   ; 560 ohm
xcvcas VCAS VSS cap_cmim w=30u l=30u   ; 1.35 pF

* CORE REPLICA
* A sixth of one TIA core at its current densities: Q1 Nx=1 for 2 x Nx=3,
* Rc and R_F six times larger, pedestal a sixth of 64 uA. Q2 keeps 0.5 mA per
* emitter on twice the 850 ohm follower resistor, because its Vbe is part of
* VTIA. Q1c at 0.32 mA per emitter (main 0.63) only moves r_c1.
xq1r r_c1 r_in VSS VSS npn13G2 Nx=1
xq1cr r_out VCAS r_c1 VSS npn13G2 Nx=1
xrcr1 VTIA r_rc1 VSS rppd w=1u l=0.85u   ; each w=1u l=0.85u is two Rc, so 3 make 6 Rc
xrcr2 r_rc1 r_rc2 VSS rppd w=1u l=0.85u
xrcr3 r_rc2 r_out VSS rppd w=1u l=0.85u
xq2r VTIA r_out r_e2 VSS npn13G2 Nx=1
xr2r1 r_e2 r_r2 VSS rppd w=1u l=3u
xr2r2 r_r2 VSS VSS rppd w=1u l=3u
xrfr1 r_e2 r_rf1 VSS rppd w=1u l=4u   ; 3 x w=1u l=4u make 6 R_F
xrfr2 r_rf1 r_rf2 VSS rppd w=1u l=4u
xrfr3 r_rf2 r_in VSS rppd w=1u l=4u
xmpedr r_in VBN VSS VSS sg13_hv_nmos w=2.2u l=2u   ; 11 uA; tracks the dc_loop tail within 5% over the corners

* REFERENCE DROP
* vset sits I_ptat times xrm1..3 (11.4 replica Rc) below VTIA, so the loop
* holds the replica collector current at 11.4 I_ptat.
xmpsense nsense pptat VDD VDD sg13_hv_pmos w=20u l=1u ng=2
xmnsd nsense nsense VSS VSS sg13_hv_nmos w=10u l=2u
xmnss vset nsense VSS VSS sg13_hv_nmos w=10u l=2u
xrm1 VTIA vset1 VSS rppd w=1u l=12.42u
xrm2 vset1 vset2 VSS rppd w=1u l=12.42u
xrm3 vset2 vset VSS rppd w=1u l=12.42u

* ERROR AMPLIFIER
xmtail ea_tail VBN VSS VSS sg13_hv_nmos w=2u l=1u
xmea1 ea_mirror vset ea_tail VSS sg13_hv_nmos w=10u l=1u
xmea2 eaout r_out ea_tail VSS sg13_hv_nmos w=10u l=1u
xmel1 ea_mirror ea_mirror VDD VDD sg13_hv_pmos w=4u l=1u
xmel2 eaout ea_mirror VDD VDD sg13_hv_pmos w=4u l=1u
xrbreak eaout pgate VSS rppd w=2u l=0.5u   ; 100 ohm; the vtia_loop bench opens it for its probe

* PASS DEVICE
xmpass VTIA pgate VDD VDD sg13_hv_pmos w=1000u l=0.5u ng=50   ; 6.6 mA at 0.2 V of dropout at ss_hot
xcvtia1 VTIA VSS cap_cmim w=58u l=58u   ; 4 x 5 pF
xcvtia2 VTIA VSS cap_cmim w=58u l=58u
xcvtia3 VTIA VSS cap_cmim w=58u l=58u
xcvtia4 VTIA VSS cap_cmim w=58u l=58u

* REGULATOR START-UP
* Pulls the pass gate down with 12 uA while VTIA is below an NMOS threshold.
xmlowp vtia_low pmirror VDD VDD sg13_hv_pmos w=2u l=2u
xmlown vtia_low VTIA VSS VSS sg13_hv_nmos w=2u l=1u
xmpull pgate vtia_low pull VSS sg13_hv_nmos w=2u l=1u
xmpullsink pull VBN VSS VSS sg13_hv_nmos w=1u l=1u

* STANDBY
* The IREF diode stays on, because it carries the pin's own current, and its
* always-on source switch matches the copy's at the same current density.
* Pulling pmirror and pgate to VDD and the PTAT cascode gates to VSS stops
* every PMOS source, and VBN at VSS stops every tail of the channel. VTIA
* then decays through the cores. A pull-up on pptat instead stopped the
* operating point from converging at ff_cold.
xmsref siref VDD VSS VSS sg13_hv_nmos w=20u l=0.5u ng=2
xmscopy scopy SBYB VSS VSS sg13_hv_nmos w=10u l=0.5u
xmpmoff pmirror SBYB VDD VDD sg13_hv_pmos w=2u l=0.5u
xmcoff casc SBY VSS VSS sg13_hv_nmos w=2u l=0.5u
xmpgoff pgate SBYB VDD VDD sg13_hv_pmos w=4u l=0.5u   ; holds the 50-finger pass gate against the error amplifier
xmvoff VBN SBY VSS VSS sg13_hv_nmos w=4u l=0.5u
.ends bias
