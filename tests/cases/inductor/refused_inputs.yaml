# every parameter missing, garbled and out of range; each must be refused with its name in the message
base: {w: 2.0, s: 2.1, d: 15.48, turns: 1}
refused:
  - {name: w, value: null, message: "w is missing"}
  - {name: w, value: "2u", message: "w = '2u' is not a number"}
  - {name: w, value: 0, message: "w = 0 must be positive"}
  - {name: w, value: -2.0, message: "w = -2.0 must be positive"}
  - {name: s, value: null, message: "s is missing"}
  - {name: s, value: "wide", message: "s = 'wide' is not a number"}
  - {name: s, value: 0.0, message: "s = 0.0 must be positive"}
  - {name: d, value: null, message: "d is missing"}
  - {name: d, value: "15.48", message: "d = '15.48' is not a number"}
  - {name: d, value: -15.48, message: "d = -15.48 must be positive"}
  - {name: turns, value: null, message: "turns is missing"}
  - {name: turns, value: "two", message: "turns = 'two' is not a number"}
  - {name: turns, value: true, message: "turns = True is not a number"}
  - {name: turns, value: 0, message: "turns = 0 must be positive"}
  - {name: turns, value: -1, message: "turns = -1 must be positive"}
  - {name: turns, value: 1.5, message: "turns = 1.5 must be a whole number"}
