Noosig trim held over temperature: codes found at one end of the range, residuals read at the other

* supply, references and bias; operating points only, so the sources are DC
VDD vdd 0 {vdd}
VREFS vref_src 0 0.4
RREFS vref_src vref 1k
VTHS vth_src 0 {0.4 + 6.3662*6m}
RTHS vth_src vth 1k
IBIAS vdd ibias 10u
XBIAS ibias iba1 ibr ibrd ibc ibcd vdd 0 bias

* rectifier codes and controls through kit buffers, set by the search below
VRC0 rc0 0 0
VRC1 rc1 0 0
VRC2 rc2 0 0
VRC3 rc3 0 0
VRC4 rc4 0 0
VRC5 rc5 0 0
VRH rh 0 0
VRCAL rcs 0 0
XBR0 rc0 0 0 vdd vdd rd0 sky130_fd_sc_hd__buf_1
XBR1 rc1 0 0 vdd vdd rd1 sky130_fd_sc_hd__buf_1
XBR2 rc2 0 0 vdd vdd rd2 sky130_fd_sc_hd__buf_1
XBR3 rc3 0 0 vdd vdd rd3 sky130_fd_sc_hd__buf_1
XBR4 rc4 0 0 vdd vdd rd4 sky130_fd_sc_hd__buf_1
XBR5 rc5 0 0 vdd vdd rd5 sky130_fd_sc_hd__buf_1
XBRH rh 0 0 vdd vdd rhalf sky130_fd_sc_hd__buf_1
XBRC rcs 0 0 vdd vdd rcal sky130_fd_sc_hd__buf_1
XIRC rcal 0 0 vdd vdd rcal_n sky130_fd_sc_hd__inv_1

* comparator codes and controls
VCC0 cc0 0 0
VCC1 cc1 0 0
VCC2 cc2 0 0
VCC3 cc3 0 0
VCC4 cc4 0 0
VCC5 cc5 0 0
VCH ch 0 0
VCCAL ccs 0 0
XBC0 cc0 0 0 vdd vdd cd0 sky130_fd_sc_hd__buf_1
XBC1 cc1 0 0 vdd vdd cd1 sky130_fd_sc_hd__buf_1
XBC2 cc2 0 0 vdd vdd cd2 sky130_fd_sc_hd__buf_1
XBC3 cc3 0 0 vdd vdd cd3 sky130_fd_sc_hd__buf_1
XBC4 cc4 0 0 vdd vdd cd4 sky130_fd_sc_hd__buf_1
XBC5 cc5 0 0 vdd vdd cd5 sky130_fd_sc_hd__buf_1
XBCH ch 0 0 vdd vdd chalf sky130_fd_sc_hd__buf_1
XBCC ccs 0 0 vdd vdd ccal sky130_fd_sc_hd__buf_1
XICC ccal 0 0 vdd vdd ccal_n sky130_fd_sc_hd__inv_1

* rectifier with its input 5 mV below VREF, the filter as load and the sign gate of the top
VGS gout_src 0 0.395
RGS gout_src gout 2k
XRECT gout out out vref aout aout rcal rcal_n rd0 rd1 rd2 rd3 rd4 rd5 rhalf ibr ibrd vdd 0 rectifier
XFILT out level 0 smoothing_filter
XNRS aout rcal 0 0 vdd vdd rsn sky130_fd_sc_hd__nand2_1
XIRS rsn 0 0 vdd vdd rsign sky130_fd_sc_hd__inv_1

* comparator against VTH, its input from the bench through 1 kohm
VCIN cin_src 0 {0.4 + 6.3662*6m}
RCIN cin_src cin 1k
XCOMP cin vth csign ccal ccal_n vth vref cd0 cd1 cd2 cd3 cd4 cd5 chalf ibc ibcd vdd 0 comparator
XLCMP csign 0 0 vdd vdd csign_n sky130_fd_sc_hd__inv_1

.control
* The search follows the calibration logic: MSB first, half cell on during the trials, the
* trial bit cleared when the sign is 1, final code with the half cell off. Both blocks are
* searched in the same operating points because their circuits are independent. alter keeps
* the mismatch draw, and option temp sets the temperature of the next analysis.
op
set p = $curplot
setplot const
let vs = {$p}.v(vdd)
let vhalf = vs/2
let vth0 = {$p}.v(vth)
destroy $p
let rect_worst = 0
let comp_worst = 0

foreach dir 1 2
  if $dir eq 1
    option temp=-40
  else
    option temp=85
  end

  * cal state
  alter vrcal dc = $&vs
  alter vccal dc = $&vs
  alter vrh dc = $&vs
  alter vch dc = $&vs
  let rb = vector(6)*0
  let cb = vector(6)*0
  foreach bit 5 4 3 2 1 0
    let rb[$bit] = 1
    let cb[$bit] = 1
    let r0 = rb[0]*vs
    let r1 = rb[1]*vs
    let r2 = rb[2]*vs
    let r3 = rb[3]*vs
    let r4 = rb[4]*vs
    let r5 = rb[5]*vs
    let c0 = cb[0]*vs
    let c1 = cb[1]*vs
    let c2 = cb[2]*vs
    let c3 = cb[3]*vs
    let c4 = cb[4]*vs
    let c5 = cb[5]*vs
    alter vrc0 dc = $&r0
    alter vrc1 dc = $&r1
    alter vrc2 dc = $&r2
    alter vrc3 dc = $&r3
    alter vrc4 dc = $&r4
    alter vrc5 dc = $&r5
    alter vcc0 dc = $&c0
    alter vcc1 dc = $&c1
    alter vcc2 dc = $&c2
    alter vcc3 dc = $&c3
    alter vcc4 dc = $&c4
    alter vcc5 dc = $&c5
    op
    set p = $curplot
    setplot const
    let rs = {$p}.v(rsign)
    let cs = {$p}.v(csign)
    destroy $p
    if rs gt vhalf
      let rb[$bit] = 0
    end
    if cs gt vhalf
      let cb[$bit] = 0
    end
  end
  let r0 = rb[0]*vs
  let r1 = rb[1]*vs
  let r2 = rb[2]*vs
  let r3 = rb[3]*vs
  let r4 = rb[4]*vs
  let r5 = rb[5]*vs
  let c0 = cb[0]*vs
  let c1 = cb[1]*vs
  let c2 = cb[2]*vs
  let c3 = cb[3]*vs
  let c4 = cb[4]*vs
  let c5 = cb[5]*vs
  alter vrc0 dc = $&r0
  alter vrc1 dc = $&r1
  alter vrc2 dc = $&r2
  alter vrc3 dc = $&r3
  alter vrc4 dc = $&r4
  alter vrc5 dc = $&r5
  alter vcc0 dc = $&c0
  alter vcc1 dc = $&c1
  alter vcc2 dc = $&c2
  alter vcc3 dc = $&c3
  alter vcc4 dc = $&c4
  alter vcc5 dc = $&c5
  let rcode = rb[0] + 2*rb[1] + 4*rb[2] + 8*rb[3] + 16*rb[4] + 32*rb[5]
  let ccode = cb[0] + 2*cb[1] + 4*cb[2] + 8*cb[3] + 16*cb[4] + 32*cb[5]

  * codes held, blocks back in use, the other end of the range
  alter vrh dc = 0
  alter vch dc = 0
  alter vrcal dc = 0
  alter vccal dc = 0
  if $dir eq 1
    option temp=85
  else
    option temp=-40
  end

  * A2 in its loop: OUT - VREF = (VREF - GOUT) + 2 Vos
  op
  set p = $curplot
  setplot const
  let rv = ({$p}.v(out) - 2*{$p}.v(vref) + {$p}.v(gout))/2*1000
  destroy $p

  * comparator trip by bisection on its input, 1 uV at the end
  let lo = vth0 - 20m
  let hi = vth0 + 20m
  repeat 16
    let mid = (lo + hi)/2
    alter vcin dc = $&mid
    op
    set p = $curplot
    setplot const
    let cs = {$p}.v(csign)
    destroy $p
    if cs gt vhalf
      let hi = mid
    else
      let lo = mid
    end
  end
  let cv = (vth0 - (lo + hi)/2)*1000

  echo "direction $dir: rect code $&rcode residual $&rv mV, comp code $&ccode residual $&cv mV"
  if abs(rv) gt rect_worst
    let rect_worst = abs(rv)
  end
  if abs(cv) gt comp_worst
    let comp_worst = abs(cv)
  end
end
echo "rect_mv = $&rect_worst"
echo "comp_mv = $&comp_worst"
.endc
.end
