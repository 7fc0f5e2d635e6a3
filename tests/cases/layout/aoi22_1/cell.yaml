# Test input of the layout generator: two series pairs in parallel (and the dual in the PMOS row).
kind: static
pins: {A1: input, A2: input, B1: input, B2: input, Y: output}
function: {Y: "~((A1 & A2) | (B1 & B2))"}
