# Wire capacitance of every chain net in fF, lumped at the driver. write_spef.py turns these
# into the chains' SPEF files; the values set every stage's h between 1 and 5.

[chain1]
in = 0.0
n1 = 3.0
n2 = 4.0
n3 = 4.0
n4 = 35.0
n5 = 1.0
out = 25.0

[chain2]
in = 0.0
n1 = 3.0
n2 = 5.0
n3 = 4.0
n4 = 30.0
out = 8.0

[chain3]
in = 0.0
n1 = 3.0
n2 = 0.0
n3 = 35.0
n4 = 3.0
n5 = 4.0
out = 25.0

# the seven-stage chain of design review row 28
[seven]
in = 0.0
n1 = 13.2
n2 = 4.0
n3 = 13.2
n4 = 4.0
n5 = 13.2
n6 = 4.0
out = 25.0
