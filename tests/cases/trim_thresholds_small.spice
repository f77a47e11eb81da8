* Small trim table for the tests, three codes
.param trim_count = 3
.param trim_code_1 = -1
.param trim_code_2 = 0
.param trim_code_3 = 2
.param trim_edge_1 = 9.62
.param trim_edge_2 = 10.4
