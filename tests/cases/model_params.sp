* model timing for a test
.param dnom=1.5n itest=9.5u dhold=100n dadc=110n drst=150n broken=3x
.param tw0=150n tw1=450n
