* device count case: 2 + 3 x (2 + 1 nested x 2) + 1 unknown = 15
.include count_cells.sp
v1 a 0 1
r1 a b 1k
x1 b c pair
x2 c d pair
x3 d 0 pair
xkit a b c sg13_lv_nmos w=1u l=0.13u
.control
tran 1n 10n
.endc
.end
