# Brown-out with RST_N held high

With VDD dipped from 0.8 to 0.3 V for 200 us and RST_N held high, the bias restarted, but DONE rose
again as soon as VDD passed half supply. The output was then still 2.6 C off at tt and 57 C at
ss_cold, because nothing restarted the calibration. The co-simulated logic keeps its state with no
supply, so that run was optimistic about the code as well.

The brown-out bench with its reset source edited to stay high reads the same failure: DONE is
already high when the supply returns, with the output 20 C off at tt and 69 C off at ss_cold.

Status: the host must hold RST_N low whenever VDD is below 0.75 V, a rule for the datasheet's
operating sequence. The brown-out bench dips the supply from the corner's VDD to 0.3 V for 200 us
after the channel has calibrated, with 10 us edges, the clock running and RST_N low from the start
of the dip until 50 us after the supply is back. It judges the output against the operating point of
the same channel at its final code. In runs on the schematics made while the bench was built
(not recorded), the output settled within 0.70 ms of the supply's return at tt, ss_cold and ff_hot
and at 0.75 and 0.85 V and 0 and 70 C, and DONE rose 0.876 ms after it with the output at most
0.031 C off (ss_cold, 0.75 V, 0 C). With ota, cmfb and trim_dac extracted (`make ends` on commit
c4b4db3) the twelve ends settled within 0.70 ms and DONE rose at most 0.020 C off (ss_cold,
0.75 V, 70 C).
