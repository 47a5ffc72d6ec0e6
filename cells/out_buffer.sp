.subckt out_buffer INP INN OUTP OUTN VBN VDD VSS

* FOLLOWERS
xqp VDD INP OUTP VSS npn13G2 Nx=6   ; peak current near 1.6 mA per emitter at full swing
xqn VDD INN OUTN VSS npn13G2 Nx=6

* SINKS
* Each sink carries the full swing of the 50 ohm half load plus a margin, so
* the follower never turns off before the post amplifier compresses.
xmp OUTP VBN VSS VSS sg13_hv_nmos w=340u l=1u ng=68   ; 3.40 mA
xmn OUTN VBN VSS VSS sg13_hv_nmos w=340u l=1u ng=68   ; 3.40 mA
.ends out_buffer
