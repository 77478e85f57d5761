vanbor calibration state against run state, trim step and mid-code offset over temperature
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/vanbor_bias.spice
.include ../../spice/vanbor_startup.spice
.include ../../spice/vanbor_opamp.spice
.include ../../spice/vanbor_trimdac.spice
.include ../../spice/vanbor_bandgap.spice
.include ../../spice/vanbor_refdiv.spice
.include ../../spice/vanbor_comparator.spice
.include ../../spice/vanbor_refgood.spice
.include ../../spice/vanbor_glue.spice
.param vdd=1.8
.csparam nominal={vdd}

vsupply vdd 0 {vdd}
ven en vdd 0

* sequencer outputs
* state is 0 in the run state and 1 in the calibration state, codeval is the trim code
vstate state 0 0
vcodeval codebase 0 16
vcodestep codeval codebase dc 0 pwl(0 0 1 0)
bcal cal 0 v=v(vdd)*v(state)
bcalsrc cal_src 0 v=v(vdd)*v(state)
bmiller miller_on 0 v=v(vdd)*(1 - v(state))
vpreset preset 0 0
bcodeint codeint 0 v=floor(v(codeval) + 0.25)
bcode0 code_i0 0 v=v(vdd)*(floor(v(codeint) + 0.01) - 2*floor(v(codeint)/2 + 0.01))
bcode1 code_i1 0 v=v(vdd)*(floor(v(codeint)/2 + 0.01) - 2*floor(v(codeint)/4 + 0.01))
bcode2 code_i2 0 v=v(vdd)*(floor(v(codeint)/4 + 0.01) - 2*floor(v(codeint)/8 + 0.01))
bcode3 code_i3 0 v=v(vdd)*(floor(v(codeint)/8 + 0.01) - 2*floor(v(codeint)/16 + 0.01))
bcode4 code_i4 0 v=v(vdd)*floor(v(codeint)/16 + 0.01)
vhold hold_fall 0 0
vforce force_rise 0 0
varmed armed 0 0
vdone cal_done_i 0 0
vpor por_n vdd 0
* reference, bandgap and its loads
xbias vdd 0 en vref pb_ptat nb_ptat pb_vref nb_vref vanbor_bias
xstartup vdd 0 en pb_ptat a vref bg_ready vanbor_startup
xbandgap vdd 0 nb_ptat pb_ptat pb_vref nb_vref vref a oa_out oa_out cal cal_n preset preset_n
+ miller_on miller_n cal_src calsrc_n code0 code1 code2 code3 code4 code_n0 code_n1 code_n2 code_n3 code_n4 b n1 vref
+ vanbor_bandgap
xrefdiv vref 0 vr vanbor_refdiv
xcomparator vdd 0 nb_ptat vtap vr sel_fall vdd_good vanbor_comparator
vtap vtap 0 0.6
xrefgood vdd 0 n1 a b nb_ptat pb_ptat cal_src bg_ready ref_good ready vanbor_refgood
xglue vdd 0 en por_n bg_ready ref_good vdd_good oa_out n1 nb_ptat
+ cal preset miller_on cal_src hold_fall force_rise armed cal_done_i code_i0 code_i1 code_i2 code_i3 code_i4
+ rst_n clear_n decision sel_fall sel_fall_n cal_n preset_n miller_n calsrc_n cal_done code0 code1 code2 code3 code4
+ code_n0 code_n1 code_n2 code_n3 code_n4
+ vanbor_glue

* decision probe
* In the calibration state a transconductance holds the op-amp output at the core top by a current into n1.
* That current is the first-stage imbalance that the reader resolves, and its sign is the decision.
gprobe 0 probe oa_out vref 0
vprobe probe n1 0

* start every operating point from the regulating core
* A bare operating point at codes of 24 and up can land in a state where the core carries no current and
* the output stage is off, and at other codes in one where the trim dac reference sits low. A transient
* from the regulating state reaches neither, so the run state at those codes is read at the end of a
* transient that steps the code from 16.
.nodeset v(vref)=1.22 v(a)=0.697 v(b)=0.695 v(oa_out)=1.22 v(n1)=1.12 v(xbandgap.d1)=1.10
+ v(xbandgap.xoa.tail)=0.18 v(pb_vref)=0.70 v(xbias.xvref.gate)=0.75 v(xstartup.dead)=0 v(bg_ready)=1.6

.control
set num_threads=1
option klu
let level = nominal
let runab = vector(32)
let toprun = vector(32)
let q1run = vector(32)
let outrun = vector(32)
let n1run = vector(32)
let dacref = vector(32)
let hold = vector(32)
let topcal = vector(32)
let q1cal = vector(32)
let outcal = vector(32)
let supplyaxis = vector(13)*0.04 + 1.5
let corehead = 0
let sourcehead = 0
let runvdd = vector(52)
let holdvdd = vector(52)

foreach celsius -20 27 85
  let celsius_now = $celsius
  option temp = $&celsius_now
  alter vsupply dc = $&level

  let code = 0
  while code < 32
    alter vcodeval dc = $&code

    * run state
    alter vstate dc = 0
    alter @gprobe[gain] = 0
    op
    let const.runab[const.code] = (v(a) - v(b))*1e3
    let const.toprun[const.code] = v(vref)
    let const.q1run[const.code] = v(vref) - v(a)
    let const.outrun[const.code] = @m.xbandgap.xoa.xm5a.msky130_fd_pr__pfet_01v8_lvt[id]*10e6
    let const.n1run[const.code] = v(vdd) - v(n1)
    let const.dacref[const.code] = v(xbandgap.xdac.ref)

    * calibration state, hold current in nA
    alter vstate dc = 1
    alter @gprobe[gain] = 1e-5
    op
    let const.hold[const.code] = i(vprobe)*1e9
    let const.topcal[const.code] = v(vref)
    let const.q1cal[const.code] = v(vref) - v(a)
    let const.outcal[const.code] = @m.xbandgap.xoa.xm5a.msky130_fd_pr__pfet_01v8_lvt[id]*10e6
    setplot const
    let code = code + 1
  end

  * run state again from a transient where the operating point is doubtful
  let refgood = vecmax(dacref) - 0.02
  let code = 0
  while code < 32
    if code > 23 | dacref[code] < refgood
      let start = 16
      if code = 16
        let start = 15
      end
      let rise = code - start
      alter vstate dc = 0
      alter @gprobe[gain] = 0
      alter vcodeval dc = $&start
      alter @vcodestep[pwl] = [ 0 0 1u 0 1.1u $&rise ]
      tran 100n 40u
      let last = length(v(a)) - 1
      let const.runab[const.code] = (v(a)[last] - v(b)[last])*1e3
      let const.toprun[const.code] = v(vref)[last]
      let const.q1run[const.code] = v(vref)[last] - v(a)[last]
      let const.outrun[const.code] = -1
      let const.n1run[const.code] = v(vdd)[last] - v(n1)[last]
      alter @vcodestep[pwl] = [ 0 0 1 0 ]
      setplot const
    end
    let code = code + 1
  end

  echo
  echo "temperature $celsius C, supply $&level V"
  echo "code  run a-b (mV)  run vref (V)  calibration hold (nA)  decision"
  let code = 0
  let regulating = 0
  while code < 32
    let ab = runab[code]
    let vr = toprun[code]
    let held = hold[code]
    let decision = 0
    if held > 0
      let decision = 1
    end
    echo "$&code  $&ab  $&vr  $&held  $&decision"
    if toprun[code] > 1.1
      if toprun[code] < 1.4
        if n1run[code] > 0.05
          let regulating = regulating + 1
        end
      end
    end
    let code = code + 1
  end

  * crossings in code units
  let runnull = -1
  let calflip = -1
  let code = 0
  while code < 31
    if runnull < 0
      if runab[code]*runab[code + 1] <= 0
        let runnull = code + runab[code]/(runab[code] - runab[code + 1])
      end
    end
    if calflip < 0
      if hold[code]*hold[code + 1] <= 0
        let calflip = code + hold[code]/(hold[code] - hold[code + 1])
      end
    end
    let code = code + 1
  end

  * the half-lsb cell is on in the run state only, so the run null lies half a step below the flip
  let step_mv = (runab[23] - runab[8])/15
  let step_min_mv = runab[9] - runab[8]
  let step_max_mv = step_min_mv
  let code = 8
  while code < 23
    let one = runab[code + 1] - runab[code]
    if one < step_min_mv
      let step_min_mv = one
    end
    if one > step_max_mv
      let step_max_mv = one
    end
    let code = code + 1
  end
  let offset_mid_mv = runab[16]
  let match_steps = calflip - 0.5 - runnull
  let top_run_v = toprun[16]
  let top_cal_v = topcal[16]
  let q1_ratio = q1cal[16]/q1run[16]
  let out_run_ua = outrun[16]
  let out_cal_ua = outcal[16]
  echo "regulating_codes = $&regulating"
  echo "step_mv = $&step_mv"
  echo "step_min_mv = $&step_min_mv"
  echo "step_max_mv = $&step_max_mv"
  echo "offset_mid_mv = $&offset_mid_mv"
  echo "null_run_code = $&runnull"
  echo "flip_cal_code = $&calflip"
  echo "match_steps = $&match_steps"
  echo "top_run_v = $&top_run_v"
  echo "top_cal_v = $&top_cal_v"
  echo "q1_current_ratio = $&q1_ratio"
  echo "out_run_ua = $&out_run_ua"
  echo "out_cal_ua = $&out_cal_ua"

  * supply from the first report to the top of the range, four codes around the flip
  let low = floor(calflip) - 1
  let trial = 0
  while trial < 4
    let code = low + trial
    alter vcodeval dc = $&code
    let point = 0
    while point < 13
      let supply = supplyaxis[point]
      alter vsupply dc = $&supply
      alter vstate dc = 0
      alter @gprobe[gain] = 0
      op
      let const.runvdd[13*const.trial + const.point] = (v(a) - v(b))*1e3
      alter vstate dc = 1
      alter @gprobe[gain] = 1e-5
      op
      let const.holdvdd[13*const.trial + const.point] = i(vprobe)*1e9
      setplot const
      let point = point + 1
    end
    let trial = trial + 1
  end
  * headroom at the bottom of the reset band, margin above vdsat in mV
  alter vsupply dc = 1.46
  alter vcodeval dc = 16
  alter vstate dc = 0
  alter @gprobe[gain] = 0
  op
  let const.corehead = 1e3*(abs(@m.xbias.xmpcore2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpcore2.msky130_fd_pr__pfet_01v8[vdsat]))
  let corediode = 1e3*(abs(@m.xbias.xmpcore1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpcore1.msky130_fd_pr__pfet_01v8[vdsat]))
  if corediode < const.corehead
    let const.corehead = corediode
  end
  alter vstate dc = 1
  alter @gprobe[gain] = 1e-5
  op
  let const.sourcehead = 1e3*(abs(@m.xbandgap.xcsp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbandgap.xcsp1.msky130_fd_pr__pfet_01v8[vdsat]))
  setplot const
  echo "headroom_ptat_core_mv = $&corehead"
  echo "headroom_cal_source_mv = $&sourcehead"
  alter vsupply dc = $&level

  * what counts is the code that the search picks at any supply against the run null at the trip point
  echo "supply (V)  flip code  run null code  flip - 0.5 - null at 1.50 V (steps)"
  let flips = vector(13)*0 - 1
  let nulls = vector(13)*0 - 1
  let point = 0
  while point < 13
    let trial = 0
    while trial < 3
      let here = 13*trial + point
      let next = here + 13
      if flips[point] < 0
        if holdvdd[here]*holdvdd[next] <= 0
          let flips[point] = low + trial + holdvdd[here]/(holdvdd[here] - holdvdd[next])
        end
      end
      if nulls[point] < 0
        if runvdd[here]*runvdd[next] <= 0
          let nulls[point] = low + trial + runvdd[here]/(runvdd[here] - runvdd[next])
        end
      end
      let trial = trial + 1
    end
    let point = point + 1
  end
  let worst = 0
  let point = 0
  while point < 13
    let supply = supplyaxis[point]
    let flip = flips[point]
    let nullcode = nulls[point]
    let gap = flips[point] - 0.5 - nulls[0]
    echo "$&supply  $&flip  $&nullcode  $&gap"
    if abs(gap) > abs(worst)
      let worst = gap
    end
    let point = point + 1
  end
  let flip_spread = vecmax(flips) - vecmin(flips)
  echo "supply_match_steps = $&worst"
  echo "supply_flip_spread_steps = $&flip_spread"
end
.endc
.end
