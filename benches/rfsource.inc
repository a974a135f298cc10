* RF source

* The 915 MHz source drives rf_open with the amplitude held on the node
* rf_level, which starts at rf_amp. With agc_on = 1 a slow loop holds the
* fundamental at the pump input rf at agc_target from 0.3 us on, once the match
* has rung up, so that the peak stays put while the pump's input follows its
* state. The loop's crossover is near 1.6 MHz, fast enough to hold the peak
* through the load's switch-on, and the demodulator's 20 ns filters pass
* 0.4 % of the ripple at twice the carrier. demod_on = 0 stops the
* demodulators, whose 915 MHz products would otherwise set the time step
* while the bench settles the ladder at a lower carrier.
.param agc_on=0 agc_target=0.35 demod_on=1
Brf rf_open 0 V = V(rf_level) * sin(2 * pi * 915e6 * time)
Crf_level rf_level 0 1p
Rrf_level rf_level rf_set 1e15
Vrf_set rf_set 0 {rf_amp}
Vrf_target rf_goal 0 dc {agc_target}
Brf_loop 0 rf_level I = {agc_on} * 8e-6 * 0.5 * (1 + tanh((time - 0.3e-6) / 20e-9))
+ * (V(rf_goal) - sqrt(V(rf_i) * V(rf_i) + V(rf_q) * V(rf_q) + 1e-12))
Crf_i rf_i 0 1p
Brf_i 0 rf_i I = 50e-6 * ({demod_on} * 2 * V(rf) * sin(2 * pi * 915e6 * time) - V(rf_i))
Crf_q rf_q 0 1p
Brf_q 0 rf_q I = 50e-6 * ({demod_on} * 2 * V(rf) * cos(2 * pi * 915e6 * time) - V(rf_q))
.ic v(rf_level)={rf_amp}
