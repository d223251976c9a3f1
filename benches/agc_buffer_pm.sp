Noosig VREFB buffer loop phase margin, with 0 and 2 pF and with and without 750 ohm to 0.4 V

VDD vdd 0 {vdd}
VREFS vref_src 0 0.4
RREFS vref_src vref 1k
IB ib 0 10u

XBUF vref vrefb ib vdd 0 vref_buffer

* load: the AGC shunt fully on is 750 ohm to a node near VREF
.param cload=0 rload=1e12
CLOAD vrefb 0 {cload}
RLOAD vrefb vshunt {rload}
VSHUNT vshunt 0 0.4

* VREFB is both the output and the inverting input inside the cell, so there is no wire to
* break. The loop gain comes from the closed-loop response instead, T = H/(1 - H) with
* H = VREFB/VREF, which holds for a unity follower whose two pair gates see one gain.
.control
* cases: 1 open 0 pF, 2 open 2 pF, 3 750 ohm 0 pF, 4 750 ohm 2 pF
foreach n 1 2 3 4
  alterparam rload=1e12
  alterparam cload=0
  if $n > 2
    alterparam rload=750
  end
  if $n = 2 | $n = 4
    alterparam cload=2p
  end
  reset
  alter vrefs ac=1
  ac dec 40 1k 1g
  let h = v(vrefb)/v(vref)
  let t = h/(1 - h)
  let mag = db(t)
  let ph = 180/pi*cph(t)
  meas ac fcross when mag=0
  meas ac phcross find ph when mag=0
  let pm = 180 + phcross
  let fc = fcross/1e6
  set pm$n = "$&pm"
  set fc$n = "$&fc"
  destroy all
end
echo "pm_open_0p_deg = $pm1"
echo "pm_open_2p_deg = $pm2"
echo "pm_750_0p_deg = $pm3"
echo "pm_750_2p_deg = $pm4"
echo "crossover_open_2p_mhz = $fc2"
let pms = vector(4)
let pms[0] = $pm1
let pms[1] = $pm2
let pms[2] = $pm3
let pms[3] = $pm4
let phase_margin_deg = vecmin(pms)
print phase_margin_deg
.endc
.end
