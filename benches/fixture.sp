* REFERENCE CURRENT
* The bandgap current follows the supply below 2 V, so the start-up bench
* sees it come up with VDD.
biref vdd iref i=100u*min(1, max(0, v(vdd) - 1))
riref iref 0 1meg
ciref iref 0 1p

* OUTPUT LOAD
rload outp outn 100
cpadp outp 0 50f
cpadn outn 0 50f
