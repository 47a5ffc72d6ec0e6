* PULSES
* 5 uA to 1 mA, 500 ps each with 20 ps edges, 3 ns apart so that the tail of
* each has died before the next.
ipulse 0 in dc 0 pwl(0 0
+ 1n 0 1.02n 5u 1.5n 5u 1.52n 0
+ 4n 0 4.02n 50u 4.5n 50u 4.52n 0
+ 7n 0 7.02n 100u 7.5n 100u 7.52n 0
+ 10n 0 10.02n 200u 10.5n 200u 10.52n 0
+ 13n 0 13.02n 300u 13.5n 300u 13.52n 0
+ 16n 0 16.02n 500u 16.5n 500u 16.52n 0
+ 19n 0 19.02n 1m 19.5n 1m 19.52n 0)
