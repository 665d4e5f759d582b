* OPERATING POINT, one node
* Included by each measure file inside `foreach node ...` after `run`, with op_ok set to 1 before
* the loop and the vector rail holding vdd18. The transient's first point is the operating point,
* and the node must start it within 0.1 V of the rails. A node on a false branch of res_xhigh_po
* sits near 1e15 V, and a NaN fails both tests. A node outside clears op_ok and is echoed.
* In an included file ngspice reads a '$' after a space as the start of a comment, so node names
* are only written inside parentheses or quotes here.
let start_v = v($node)[0]
let inside = 0
if start_v ge -0.1
  if start_v le rail + 0.1
    let inside = 1
  end
end
if inside eq 0
  let op_ok = 0
  echo "operating point outside the rails at $node"
end
