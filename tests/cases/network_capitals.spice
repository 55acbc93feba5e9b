* a cell whose name and ports are written in capitals
.SUBCKT DacTop XP Y
C1 XP Y 1F
.ENDS
