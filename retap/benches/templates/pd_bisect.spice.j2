* Phase-detector threshold by bisection ({{ kit }}, {{ corner }}): each trial is two reference
* cycles, the first with the line edge far on one side (sets the previous decision), the second
* at the trial offset dt (line minus reference); the decision is read before the next edge.
* Line edges are PULSE sources, so every edge is a time-step breakpoint.
{{ models }}

{{ netlist }}

.temp {{ temp_c }}
.option reltol=1e-5 abstol=1e-13 vntol=1e-7 method=gear
Vvdd vdd 0 {{ vdd }}
Vref ref 0 PULSE(0 {{ vdd }} {{ toff }} {{ t_edge }} {{ t_edge }} {{ pw }} {{ period }})
* the line is two single pulses in series: cycle 0 (previous decision) and cycle 1 (trial)
Vl1 l1 0 PULSE(0 {{ vdd }} {{ toff }} {{ t_edge }} {{ t_edge }} {{ pw }} 1)
Vl2 line l1 PULSE(0 {{ vdd }} {{ period + toff }} {{ t_edge }} {{ t_edge }} {{ pw }} 1)
Xpd ref line early late vdd 0 rt_pd
Ce early 0 {{ c_load }}
Cl late 0 {{ c_load }}

.control
set numdgt=8
save v(early)
{% for d in dirs %}
echo @point {{ d.key }}
let lo = {{ lo_ps }}
let hi = {{ hi_ps }}
let mlo = 1e9
let mhi = -1e9
let nmeta = 0
let k = 0
let tp = {{ toff }} + {{ d.dprev_ps }} * 1e-12
alter @vl1[pulse] = [ 0 {{ vdd }} $&tp {{ t_edge }} {{ t_edge }} {{ pw }} 1 ]
while k < {{ n_iter }}
  let k = k + 1
  let mid = (lo + hi) / 2
  let tl = {{ period + toff }} + mid * 1e-12
  alter @vl2[pulse] = [ 0 {{ vdd }} $&tl {{ t_edge }} {{ t_edge }} {{ pw }} 1 ]
  tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
  meas tran e find v(early) at={{ t_sample }}
  if e > {{ 0.2 * vdd }}
    if e < {{ 0.8 * vdd }}
      let nmeta = nmeta + 1
      if mid < mlo
        let mlo = mid
      end
      if mid > mhi
        let mhi = mid
      end
    end
  end
  if e > {{ 0.5 * vdd }}
    let lo = mid
  else
    let hi = mid
  end
end
print lo hi nmeta mlo mhi
{% endfor %}
rusage totanalysis
quit
.endc
.end
