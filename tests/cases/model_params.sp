* model timing for a test
.param dnom=1.5n itest=9.5u broken=3x
.param tw0=150n tw1=450n
