# at passes, past fails with the message; drawn minima from the kit's sg13g2_tech.json, temperature range of r3_cmc
- {call: rppd, at: {w: 0.5, l: 1.0}, past: {w: 0.495, l: 1.0}, message: "rppd w = 0.495 um is under the minimum 0.5 um"}
- {call: rppd, at: {w: 4.0, l: 0.5}, past: {w: 4.0, l: 0.495}, message: "rppd l = 0.495 um is under the minimum 0.5 um"}
- {call: rhigh, at: {w: 0.5, l: 7.0}, past: {w: 0.495, l: 7.0}, message: "rhigh w = 0.495 um is under the minimum 0.5 um"}
- {call: rhigh, at: {w: 0.5, l: 0.96}, past: {w: 0.5, l: 0.955}, message: "rhigh l = 0.955 um is under the minimum 0.96 um"}
- {call: rppd, at: {w: 4.0, l: 1.0, temperature: -100.0}, past: {w: 4.0, l: 1.0, temperature: -100.5},
   message: "rppd temperature = -100.5 C is outside the model's -100 to 500 C"}
- {call: rhigh, at: {w: 0.5, l: 7.0, temperature: 500.0}, past: {w: 0.5, l: 7.0, temperature: 500.5},
   message: "rhigh temperature = 500.5 C is outside the model's -100 to 500 C"}
- {call: cap_cmim, at: {w: 1.14, l: 30.0}, past: {w: 1.135, l: 30.0}, message: "cap_cmim w = 1.135 um is under the minimum 1.14 um"}
- {call: cap_cmim, at: {w: 30.0, l: 1.14}, past: {w: 30.0, l: 1.135}, message: "cap_cmim l = 1.135 um is under the minimum 1.14 um"}
- {call: cap_cmim, at: {w: 30.0, l: 30.0, temperature: -273.0}, past: {w: 30.0, l: 30.0, temperature: -273.15},
   message: "cap_cmim temperature = -273.15 C is not above absolute zero"}
