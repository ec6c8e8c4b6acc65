* ---------------------------------------------------------------------------
* code.spice : static bank code
* ---------------------------------------------------------------------------
* Driven through 1 kohm like the band-select outputs. Benches set the code
* with `alterparam bank_code = N` followed by `reset`.

.param bank_code = 0

vb0 b0_s 0 {vdd * (floor(bank_code / 1)  - 2 * floor(bank_code / 2))}
vb1 b1_s 0 {vdd * (floor(bank_code / 2)  - 2 * floor(bank_code / 4))}
vb2 b2_s 0 {vdd * (floor(bank_code / 4)  - 2 * floor(bank_code / 8))}
vb3 b3_s 0 {vdd * (floor(bank_code / 8)  - 2 * floor(bank_code / 16))}
vb4 b4_s 0 {vdd * (floor(bank_code / 16) - 2 * floor(bank_code / 32))}
vb5 b5_s 0 {vdd * (floor(bank_code / 32) - 2 * floor(bank_code / 64))}

rb0 b0_s b0 1k
rb1 b1_s b1 1k
rb2 b2_s b2 1k
rb3 b3_s b3 1k
rb4 b4_s b4 1k
rb5 b5_s b5 1k
