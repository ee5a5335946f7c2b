# written for corners.test: a table header that never closes
[[corner]
name = "tt"
