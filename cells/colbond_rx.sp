.include tia_pair.sp
.include post_amp.sp
.include out_buffer.sp
.include dc_loop.sp
.include bias.sp
.include modes.sp

.subckt colbond_rx IN OUTP OUTN IREF LOWGAIN HOLD STANDBY VDD VSS
xch IN IN din din OUTP OUTN IREF LOWGAIN HOLD STANDBY VDD VSS colbond_channel
.ends colbond_rx

* The channel with both feedback-resistor returns brought out, for loop probes
.subckt colbond_channel IN RFM DIN RFD OUTP OUTN IREF LOWGAIN HOLD STANDBY VDD VSS

* SIGNAL PATH
xtia IN RFM DIN RFD tout tref vtia vcas VSS tia_pair
xpost tref tout postp postn vbn VDD VSS lg lgb sby sbyb post_amp   ; dummy on the plus side: photocurrent makes OUTP - OUTN positive
xbuf postp postn OUTP OUTN vbn VDD VSS out_buffer

* OFFSET LOOP AND BIAS
xloop OUTP OUTN IN DIN vbn VDD VSS hld hldb sby sbyb lg lgb dc_loop
xbias IREF vtia vcas vbn VDD VSS sby sbyb bias

* MODE PINS
xmodes LOWGAIN HOLD STANDBY lg lgb hld hldb sby sbyb VDD VSS modes

* WIRE LOADS BETWEEN BLOCKS
xw1 tout VSS cparasitic c=4f
xw2 tref VSS cparasitic c=4f
xw3 postp VSS cparasitic c=6f
xw4 postn VSS cparasitic c=6f
xw5 OUTP VSS cparasitic c=15f   ; output run to the pad and the loop sense tap
xw6 OUTN VSS cparasitic c=15f
xw7 IN VSS cparasitic c=3f   ; correction drain to the TIA input, kept short
xw8 DIN VSS cparasitic c=3f
xw9 vtia VSS cparasitic c=20f
xw10 vbn VSS cparasitic c=30f   ; VBN runs to every sink
xw11 vcas VSS cparasitic c=5f
.ends colbond_channel
