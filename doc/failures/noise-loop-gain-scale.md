# Loop gain off by 2 pi

The first loop gain multiplied the pump current, the filter transimpedance and 2 pi Kvco without dividing the pump current by 2 pi, so every crossover came out 6.3 times too high (3.7 to 6.4 MHz on the slow fit). The detector gain is Icp / 2 pi amperes per radian, and a test now pins the crossover of 250 uA into 7 kohm with 145 MHz/V at N = 28 to 1.44 MHz.
