# A corner with a line that is neither a header, a comment, nor key = value.
[[corner]]
name = "tt"
process = "tt"
vdd 3.3
temp = 27
