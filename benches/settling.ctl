* SETTLING OF ONE STEP
* Included by the codes measure file with edge, from (the start of the settled window), amp1 (the
* settled amplitude), period, moved (0 when a code line failed to cross half rail) and the
* quadrature vectors c1 and s1 set. The envelope is the fundamental over one period, stepped by a
* quarter period and placed at the window's centre. settling_ns runs from the edge to the last
* centre outside 0.1 dB of the settled amplitude, and reads 99 when a line did not move.
let last_outside = edge
let center = edge + period/2
let windows_left = 200
while center lt from
  if windows_left le 0
    break
  end
  let windows_left = windows_left - 1
  let window_from = center - period/2
  let window_to = center + period/2
  meas tran envelope_a integ c1 from=$&window_from to=$&window_to
  meas tran envelope_b integ s1 from=$&window_from to=$&window_to
  let envelope = 2*sqrt(envelope_a*envelope_a+envelope_b*envelope_b)/period
  if abs(20*log10(envelope/amp1)) gt 0.1
    let last_outside = center
  end
  let center = center + period/4
end
let settling_ns = (last_outside - edge)*1e9
if moved eq 0
  let settling_ns = 99
end
print settling_ns
