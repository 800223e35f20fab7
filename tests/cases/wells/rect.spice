* One node with a well of its own, for the tests of the well script
.subckt rect NW VSS
RL NW VSS 1e12
.ends rect
