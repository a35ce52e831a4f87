# the second row of w_in is twice the first
w_in = [[1, 2], [2, 4]]
w_out = [[1, 1]]
