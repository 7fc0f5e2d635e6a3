# Test input of the layout generator: transmission gates (P and N of one gate on different nets).
kind: static
pins: {A0: input, A1: input, S: input, X: output}
function: {X: "S ? A1 : A0"}
