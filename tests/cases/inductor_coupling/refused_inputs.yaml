# each entry replaces one argument of a valid pair and must be refused with that argument in the message
base:
  first: [8.0, 2.1, 143.56, 3]
  second: [8.0, 2.1, 143.56, 3]
  first_placement: [0, 0, 0, false]
  second_placement: [250, 0, 0, false]
refused:
  - {argument: first, value: [-8.0, 2.1, 143.56, 3], message: "first spiral: inductor2 w = -8.0 must be positive"}
  - {argument: second, value: [8.0, 2.1, 143.56, 0], message: "second spiral: inductor2 turns = 0 must be positive"}
  - {argument: second, value: [8.0, 2.1, 143.56], message: "second spiral = [8.0, 2.1, 143.56] must be (w, s, d, turns)"}
  - {argument: first, value: {w: 8.0, s: 2.1, d: 143.56}, message: "first spiral has no turns"}
  - {argument: second_placement, value: [250, 0, 45, false], message: "second placement rotation = 45 must be a multiple of 90 degrees"}
  - {argument: first_placement, value: [0, 0, "r90", false], message: "first placement rotation = 'r90' must be a multiple of 90 degrees"}
  - {argument: second_placement, value: [250, 0, 0, "yes"], message: "second placement mirror = 'yes' must be True or False"}
  - {argument: first_placement, value: [null, 0, 0, false], message: "first placement x = None is not a number"}
  - {argument: second_placement, value: "250, 0", message: "second placement = '250, 0' must be (x, y, rotation, mirror)"}
  - {argument: second_placement, value: {x: 250, angle: 90}, message: "second placement has no field angle"}
