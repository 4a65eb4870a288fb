# The hold bench's operating point with a second VBP capacitor at each
# flip-flop, over 200 mismatch samples at ss, 1.08 V, -40 C. Without the
# bias start, sample 83 put the IREF node at 3.2e11 V and VBP at 1.91 V.
include = ["signoff/csl.toml"]

[[bench]]
name = "hold_second_cap_op"
deck = "tests/cases/bias_start/hold_second_cap_op.sp"

[[spec]]
name = "hold_second_cap_bias_ok"
figure = "hold_second_cap_op.bias_ok"
min = 1
samples = 200
corners = ["ss_cold"]
reason = "the false root was seen at ss, 1.08 V, -40 C"
cell = "csl_dffr_1"
about = "the bias reaches its true operating point in every sample"
