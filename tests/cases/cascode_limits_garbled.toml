# limits cut off in a table, written for the post script's tests
[[spec]
name = "mirror_ratio"
