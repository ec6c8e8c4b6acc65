* ---------------------------------------------------------------------------
* code.spice : static bank code
* ---------------------------------------------------------------------------
* Driven through 1 kohm like the band-select outputs; benches alter vb0..vb5.

vb0 b0_s 0 0
vb1 b1_s 0 0
vb2 b2_s 0 0
vb3 b3_s 0 0
vb4 b4_s 0 0
vb5 b5_s 0 0

rb0 b0_s b0 1k
rb1 b1_s b1 1k
rb2 b2_s b2 1k
rb3 b3_s b3 1k
rb4 b4_s b4 1k
rb5 b5_s b5 1k
