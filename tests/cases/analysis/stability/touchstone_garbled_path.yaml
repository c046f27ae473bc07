module: stability
function: touchstone
inputs:
  path: 3
work: |
  3 is a number, not a file name
expected:
  error: "input path = 3 is not a file name"
