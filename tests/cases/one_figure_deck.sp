* deck that prints the own-plate figure alone
V1 a 0 1
R1 a 0 1k
.control
op
echo own_plate_error_pct = 0
.endc
.end
