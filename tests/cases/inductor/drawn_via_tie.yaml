# w = 5.82 um puts the PCell's round((w + 0.06)/1.96 - 0.5) on a tie (2.5), which it rounds to 2 cuts a side
inputs: {w: 5.82, s: 2.1, d: 120.0, turns: 2}
tolerance: {length: 0.05, area: 0.01, perimeter: 0.01}
