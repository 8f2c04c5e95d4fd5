* Operating point of a bench that starts awake

* The operating point of the whole transmitter with PD low fails at slow_cold
* (gmin and source stepping both give up, and nodesets on the reference did
* not help), while a shunt of 1 Gohm from every node to ground lets it
* converge. The shunt draws about 1 uA from VDD in all, which no timing, pulse
* or energy figure can see (0.01 pJ a 10 ns period); the power-down and
* wake-up benches start with PD high, converge without it and leave it out.
.option rshunt=1e9
