# Test input of the layout generator: a 24-transistor flip-flop (transmission gates, feedback).
kind: static
pins: {CLK: input, D: input, Q: output}
sequential: {type: ff, clock: CLK, next_state: D}
function: {Q: IQ}
# built and signed off only (no sequential characterisation yet)
stage: signoff
