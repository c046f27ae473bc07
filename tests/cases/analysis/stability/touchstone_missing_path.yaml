module: stability
function: touchstone
inputs: {}
work: |
  no file is named, so the reader must name the input path
expected:
  error: "input path is missing"
