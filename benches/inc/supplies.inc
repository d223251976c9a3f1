* Noosig bench supplies: supply ramp, references from 1 kohm, bias current, tone source impedance

* supplies, the IP's own and the bench drivers'
VDD vdd 0 PWL(0 0 10u {vdd})
VDRV vdrv 0 PWL(0 0 10u {vdd})

* references from 1 kohm sources
VREFS vref_src 0 PWL(0 0 10u 0.4)
RREFS vref_src vref 1k
VTHS vth_src 0 PWL(0 0 10u {0.4 + 6.3662*6m})
RTHS vth_src vth 1k

* bias current into the IP
IBIAS vdrv ibias PWL(0 0 10u 10u)

* tone through 200 ohm and 1 pF
RTONE tone in 200
CTONE in 0 1p
