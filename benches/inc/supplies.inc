* Noosig bench supplies: supply ramp, references from 1 kohm, bias current, tone source impedance

* supplies, the IP's own and the bench drivers'
VDD vdd 0 PWL(0 0 10u {vdd})
VDRV vdrv 0 PWL(0 0 10u {vdd})

* The deassert threshold and the bias current are parameters, so that a case can move them
* with `signoff sim --at`.
.param deassert_mv=6 ibias_ua=10

* references from 1 kohm sources
VREFS vref_src 0 PWL(0 0 10u 0.4)
RREFS vref_src vref 1k
VTHS vth_src 0 PWL(0 0 10u {0.4 + 6.3662*deassert_mv*1m})
RTHS vth_src vth 1k

* bias current into the IP
IBIAS vdrv ibias PWL(0 0 10u {ibias_ua*1u})

* tone through 200 ohm and 1 pF
RTONE tone in 200
CTONE in 0 1p
