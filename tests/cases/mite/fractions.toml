# every row sums to 2, with weights written as fractions
w_in = [["3/2", "1/2"], ["1/2", "3/2"]]
w_out = [[2, 0]]
inputs = ["A", "B"]
outputs = ["Y"]
