kind: static
pins: {A: input, B: input, C: input, Y: output}
