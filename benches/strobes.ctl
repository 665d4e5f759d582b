* STROBE REPORTS
* Included by the trip and kick measure files after `run`, with first_strobe, strobe_period,
* strobes, read_after and half set. Each strobe's report is read read_after its edge, when the
* counter samples it, as a mean over 100 ps (meas keeps its old value when it fails). edge holds
* each strobe's rising clock edge, and trip the first strobe that reports reached after one that
* does not, or -1, also when the first strobe already reports reached.
let report = vector(strobes)
let edge = vector(strobes)
let k = 0
while k lt strobes
  let strobe = first_strobe + k*strobe_period
  let at_read = (time ge strobe + read_after - 50p) * (time le strobe + read_after + 50p)
  let report[k] = mean(v(reached)*at_read)/mean(at_read) gt half
  let rising = (time ge strobe - 1n) * (v(clk) gt half)
  let edge[k] = vecmin(time + (1 - rising))
  let k = k + 1
end
let trip = -1
let k = 1
while k lt strobes
  if trip lt 0
    if report[k] gt 0.5
      if report[k-1] lt 0.5
        let trip = k
      end
    end
  end
  let k = k + 1
end
if report[0] gt 0.5
  echo "the first strobe already reports reached"
  let trip = -1
end
