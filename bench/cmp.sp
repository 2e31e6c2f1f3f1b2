cmp: resolution of small inputs after both previous decisions
* For hand runs from bench/: copy the kit's .spiceinit here and export PDK=ihp-sg13g2.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../design/cmp.spice
.param vdd=1.2
.option num_threads=1

* Input common mode of the summing nodes at ss_hot, and the 5 mV steps that
* set the previous decision
.param cm=0.38 big=5m

* One comparator with its own supply, clock and input
* Its input is +5 mV, +d, -5 mV, +d, +5 mV, -d, -5 mV, -d at the eight rising
* edges, so each small input follows both decisions. The input changes at each
* falling edge, and the 13.6 kOhm sources stand for the summing resistors.
.subckt trial vdd q qb clk d=0
VCKEN cken 0 {vdd}
VPDN pd_n 0 {vdd}
VINP inp_source 0 PWL(0 {cm+big/2} 82.5n {cm+big/2} 83n {cm+d/2} 207.5n {cm+d/2} 208n {cm-big/2}
+ 332.5n {cm-big/2} 333n {cm+d/2} 457.5n {cm+d/2} 458n {cm+big/2} 582.5n {cm+big/2} 583n {cm-d/2}
+ 707.5n {cm-d/2} 708n {cm-big/2} 832.5n {cm-big/2} 833n {cm-d/2})
VINN inn_source 0 PWL(0 {cm-big/2} 82.5n {cm-big/2} 83n {cm-d/2} 207.5n {cm-d/2} 208n {cm+big/2}
+ 332.5n {cm+big/2} 333n {cm-d/2} 457.5n {cm-d/2} 458n {cm-big/2} 582.5n {cm-big/2} 583n {cm+d/2}
+ 707.5n {cm+d/2} 708n {cm+big/2} 832.5n {cm+big/2} 833n {cm+d/2})
RINP inp_source inp 13.6k
RINN inn_source inn 13.6k
XDUT vdd 0 inp inn clk cken pd_n q qb cmp
CQ q 0 5f                                            ; one flip-flop input and wire each
CQB qb 0 5f
.ends trial

* Clock through 50 Ohm, rising at 20 ns plus k x 125 ns
VCLK clk_source 0 PULSE(0 {vdd} 20n 200p 200p 62.3n 125n)
RCLK clk_source clk 50

* Trials, 1 mV down to an exact 0
VDD1 vdd1 0 {vdd}
VDD2 vdd2 0 {vdd}
VDD3 vdd3 0 {vdd}
VDD4 vdd4 0 {vdd}
VDD5 vdd5 0 {vdd}
X1 vdd1 q1 qb1 clk trial d=1m
X2 vdd2 q2 qb2 clk trial d=100u
X3 vdd3 q3 qb3 clk trial d=10u
X4 vdd4 q4 qb4 clk trial d=1u
X5 vdd5 q5 qb5 clk trial d=0

.control
set num_threads=1
save v(vdd1) v(clk) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) i(vdd1) i(vdd2) i(vdd3) i(vdd4) i(vdd5)
tran 100p 1.02u
rusage all

meas tran supply find v(vdd1) at=10n
let half = 0.5 * supply
let high = 0.9 * supply
let low = 0.1 * supply

* Per trial and edge: the decision 55 ns after the edge, whether Q and QB are
* then opposite rails, and the time from the edge until they last became so.
* The split is forced to zero before the edge, so an output that holds still
* counts as resolved at the edge.
let expect = vector(8)
let expect[0] = 1
let expect[1] = 1
let expect[3] = 1
let expect[4] = 1
let expect[2] = 0
let expect[5] = 0
let expect[6] = 0
let expect[7] = 0
let cmp_resolve_ns = 0
let cmp_resolve_1mv_ns = 0
let cmp_valid = 1
let cmp_ok = 1
let cmp_fine_ok = 1
let trial = 1
while trial le 5
  set trial_name = "$&trial"
  let split = abs(v(q$trial_name) - v(qb$trial_name))
  let edge = 0
  while edge lt 8
    let edge_count = edge + 1
    meas tran t_edge when v(clk)=$&half rise=$&edge_count
    let t_from = t_edge - 1e-9
    let t_stop = t_edge + 60e-9
    let t_late = t_edge + 55e-9
    let split_after = split * (time gt t_edge)
    meas tran t_valid when split_after=$&high rise=last from=$&t_from to=$&t_stop
    meas tran q_late find v(q$trial_name) at=$&t_late
    meas tran qb_late find v(qb$trial_name) at=$&t_late
    let valid = ((q_late gt high) and (qb_late lt low)) or ((q_late lt low) and (qb_late gt high))
    let cmp_valid = cmp_valid and valid
    let resolve_ns = (t_valid - t_edge) * 1e9
    if resolve_ns gt cmp_resolve_ns
      let cmp_resolve_ns = resolve_ns
    end
    if trial eq 1
      if resolve_ns gt cmp_resolve_1mv_ns
        let cmp_resolve_1mv_ns = resolve_ns
      end
    end
    let right = (q_late gt half) eq expect[edge]
    if trial eq 1
      let cmp_ok = cmp_ok and right
    end
    if trial eq 2
      let cmp_fine_ok = cmp_fine_ok and right
    end
    let edge = edge + 1
  end
  let trial = trial + 1
end
let cmp_ok = cmp_ok and cmp_valid

* Supply current of the 1 mV trial
meas tran idd avg i(vdd1) from=20n to=1.02u
let cmp_idd_ua = -idd * 1e6

print cmp_resolve_ns cmp_resolve_1mv_ns cmp_valid cmp_ok cmp_fine_ok cmp_idd_ua
.endc
.end
