.subckt modes LOWGAIN HOLD STANDBY LG LGB HLD HLDB SBY SBYB VDD VSS

* PULL-DOWNS
* An open pin reads low: high gain, loop running, channel on.
xmdlg LOWGAIN VDD VSS VSS sg13_hv_nmos w=0.5u l=20u   ; near 4 uA from a driven pin
xmdhd HOLD VDD VSS VSS sg13_hv_nmos w=0.5u l=20u
xmdsb STANDBY VDD VSS VSS sg13_hv_nmos w=0.5u l=20u

* LOWGAIN BUFFER
* PMOS three times the NMOS puts the threshold near VDD/2.
xmlg1n LGB LOWGAIN VSS VSS sg13_hv_nmos w=1u l=0.5u
xmlg1p LGB LOWGAIN VDD VDD sg13_hv_pmos w=3u l=0.5u
xmlg2n LG LGB VSS VSS sg13_hv_nmos w=2u l=0.5u
xmlg2p LG LGB VDD VDD sg13_hv_pmos w=6u l=0.5u

* HOLD BUFFER
xmhd1n HLDB HOLD VSS VSS sg13_hv_nmos w=1u l=0.5u
xmhd1p HLDB HOLD VDD VDD sg13_hv_pmos w=3u l=0.5u
xmhd2n HLD HLDB VSS VSS sg13_hv_nmos w=2u l=0.5u
xmhd2p HLD HLDB VDD VDD sg13_hv_pmos w=6u l=0.5u

* STANDBY BUFFER
xmsb1n SBYB STANDBY VSS VSS sg13_hv_nmos w=1u l=0.5u
xmsb1p SBYB STANDBY VDD VDD sg13_hv_pmos w=3u l=0.5u
xmsb2n SBY SBYB VSS VSS sg13_hv_nmos w=2u l=0.5u
xmsb2p SBY SBYB VDD VDD sg13_hv_pmos w=6u l=0.5u
.ends modes
