# Power-down current with the clock running

The first run of the power-down current bench left the clock running at 256 MHz and read 0.308 uA
from vdda and 3.56 uA from vddd at tt (signoff sim, extracted core). Every analog branch was off.
The vddd current is the clock input buffer switching its own few femtofarads, which no switch
inside the IP can remove, because the pin drives the buffer directly. Counted with vdda it is four
times the 1 uA allowed.

The ADC stops the clock between inference bursts, so the bench now holds clk low and counts vdda
and vddd together. The datasheet must say that the power-down current assumes a stopped clock.

| corner | vdda | vddd | total |
|---|---|---|---|
| tt | 0.308 uA | 0.026 uA | 0.334 uA |
| ss_cold | 0.251 uA | 0.017 uA | 0.269 uA |
| ss_hot | 0.407 uA | 0.032 uA | 0.438 uA |
| ff_cold | 0.274 uA | 0.037 uA | 0.311 uA |
| ff_hot | 1.319 uA | 0.661 uA | 1.981 uA |

The row binds at tt only. At ff_hot the leakage of M9 and the logic dominates, as expected there.
