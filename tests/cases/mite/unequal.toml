# The rows of w_in sum to 3 and the row of w_out to 2, so Lambda's row sums to 2/3.
w_in = [[2, 1], [0, 3]]
w_out = [[1, 1]]
inputs = ["A", "B"]
outputs = ["Y"]
