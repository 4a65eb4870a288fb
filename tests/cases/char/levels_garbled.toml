# A garbled file

[[corner]
name = "tt"
