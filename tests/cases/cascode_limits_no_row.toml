# limits without the mirror_ratio row, written for the post script's tests
[[spec]]
name = "cap_match"
figure = "caparray.ratio_error_pct"
max = 0.5
