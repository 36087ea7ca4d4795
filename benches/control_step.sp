Whole channel settling after a step of either control pin
.include spice/rhimir_amp.spice
.include spice/rhimir_tia_fb.spice
.include spice/rhimir_tia.spice
.include spice/rhimir.spice
.param vc1=0.01 vc2=0.1
VDD vdd 0 {vdd}
.include benches/channel.inc
IPD vdd in dc 0

* channel and load
Xdut vdd 0 ibias in vc1 vc2 out 0 rhimir
COUT out 0 2p

* Four edges of 1 us in one transient from the operating point, one phase of
* step_phase from the start of each edge to the start of the next:
*   edge 1 at step_lead                 VC1 10 mV -> 100 mV, VC2 at 100 mV
*   edge 2 at step_lead + step_phase    VC1 100 mV -> 10 mV, VC2 at 100 mV
*   edge 3 at step_lead + 2 step_phase  VC2 100 mV -> 10 mV, VC1 at 10 mV
*   edge 4 at step_lead + 3 step_phase  VC2 10 mV -> 100 mV, VC1 at 10 mV
* and the run stops one phase after edge 4, at 820 us. VC2 falls before it
* rises, so that VC1 stays at 10 mV for both VC2 edges and nothing else moves.
* The slowest tails of the channel last about 30 us, so a phase of 200 us leaves
* more than six times that. The step is at most 100 ns, about 8400 points.
.param step_lead=20u step_phase=200u
.csparam step_lead=step_lead
.csparam step_phase=step_phase

.control
set num_threads=1
let edge_len = 1u
let t1 = step_lead
let t1e = t1 + edge_len
let t2 = step_lead + step_phase
let t2e = t2 + edge_len
let t3 = step_lead + 2 * step_phase
let t3e = t3 + edge_len
let t4 = step_lead + 3 * step_phase
let t4e = t4 + edge_len
let tstop = step_lead + 4 * step_phase
* The PWL waves override the fixture's DC values on the same sources.
alter @vc1[pwl] = [ 0 0.01 $&t1 0.01 $&t1e 0.1 $&t2 0.1 $&t2e 0.01 ]
alter @vc2[pwl] = [ 0 0.1 $&t3 0.1 $&t3e 0.01 $&t4 0.01 $&t4e 0.1 ]
save v(xdut.xamp.s1) v(xdut.xamp.x) v(vc1) v(vc2)
tran 50n $&tstop 0 100n
* a transient that stopped short gives no figure
let t_last = time[length(time) - 1]
let ran = 0
if t_last > tstop - 1n
  let ran = 1
end

* For each edge, with the node (S1 after VC1 edges, X after VC2 edges), its pin
* (VC1 or VC2, after the 100 Ohm source) and the phase end, the time just before
* the next edge or the end of the run:
*   settled   the node at the phase end
*   pin_new   the pin at the phase end, the pin's new value
*   pct       the node's distance from its settled value 5 us after the edge
*             ends, short of it in the edge's direction, as a percentage of
*             pin_new; negative when the node has gone beyond its settled value
*   settle    the time from the edge's end to the last moment the node is more
*             than 1 % of pin_new from its settled value, 0 when it never is
* An edge gives no figure unless the node is held within 5 mV of its pin at the
* edge's start and at the phase end (a false state moves nothing), and has moved
* by less than 0.1 % of pin_new over the last fifth of the phase (settled).
* A measure that fails keeps the vector's previous value, so each is set to an
* impossible value before it runs.
let s1_node = v(xdut.xamp.s1)
let x_node = v(xdut.xamp.x)
let vc1_pin = v(vc1)
let vc2_pin = v(vc2)
let pct_count = 0
let pct_worst = 0
let settle_count = 0
let settle_worst = 0
let k = 0
* the edges in the order of time
foreach edge vc1_up vc1_down vc2_down vc2_up
  let t_start = step_lead + k * step_phase
  let t_end = t_start + edge_len
  let t_at = t_end + 5u
  let t_phase_end = t_start + step_phase
  let t_tail = t_phase_end - step_phase / 5
  if k < 2
    let node = s1_node
    let pin = vc1_pin
  else
    let node = x_node
    let pin = vc2_pin
  end
  let node_start = -1
  let pin_start = -1
  let settled = -1
  let pin_new = -1
  let node_tail = -1
  let node_at = -1
  if ran = 1
    meas tran node_start find node at=$&t_start
    meas tran pin_start find pin at=$&t_start
    meas tran settled find node at=$&t_phase_end
    meas tran pin_new find pin at=$&t_phase_end
    meas tran node_tail find node at=$&t_tail
    meas tran node_at find node at=$&t_at
  end
  let valid = 1
  if node_start < -0.5
    let valid = 0
  end
  if pin_start < -0.5
    let valid = 0
  end
  if settled < -0.5
    let valid = 0
  end
  if pin_new < 1m
    let valid = 0
  end
  if node_tail < -0.5
    let valid = 0
  end
  if node_at < -0.5
    let valid = 0
  end
  if valid = 1
    let held_start_mv = (node_start - pin_start) * 1e3
    let held_end_mv = (settled - pin_new) * 1e3
    let drift_pct = 100 * (settled - node_tail) / pin_new
    echo "held_start_mv_{$edge} = $&held_start_mv"
    echo "held_end_mv_{$edge} = $&held_end_mv"
    echo "tail_drift_pct_{$edge} = $&drift_pct"
    if abs(held_start_mv) > 5
      let valid = 0
      echo "off_pin_{$edge} = 1"
    end
    if abs(held_end_mv) > 5
      let valid = 0
      echo "off_pin_{$edge} = 1"
    end
    if abs(drift_pct) > 0.1
      let valid = 0
      echo "unsettled_{$edge} = 1"
    end
  end
  if valid = 1
    * the edge's direction, from the pin
    let direction = 1
    if pin_new < pin_start
      let direction = -1
    end
    let pct = 100 * direction * (settled - node_at) / pin_new
    echo "step_{$edge}_pct = $&pct"
    let pct_count = pct_count + 1
    if abs(pct) > pct_worst
      let pct_worst = abs(pct)
    end
    * settling into a band of 1 % of the pin's new value
    let band = 0.01 * pin_new
    let distance = abs(node - settled)
    let distance_peak = -1
    meas tran distance_peak max distance from=$&t_end to=$&t_phase_end
    if distance_peak >= 0
      if distance_peak < band
        echo "settle_{$edge}_us = 0"
        let settle_count = settle_count + 1
      else
        let leave = -1
        meas tran leave when distance=$&band fall=last from=$&t_end to=$&t_phase_end
        if leave > t_end
          let settle_us = (leave - t_end) * 1e6
          echo "settle_{$edge}_us = $&settle_us"
          let settle_count = settle_count + 1
          if settle_us > settle_worst
            let settle_worst = settle_us
          end
        end
      end
    end
  end
  let k = k + 1
end
if pct_count = 4
  echo "control_step_max_pct = $&pct_worst"
end
if settle_count = 4
  echo "control_step_settle_max_us = $&settle_worst"
end
.endc
.end
