* Two-pole loop: G1 into R1 || C1, G2 into R2 || C2 at the driver node y, RL loads x
VLOOP x y dc 0 ac 0
ILOOP 0 y dc 0 ac 0
INODE 0 c dc 0 ac 0
RL x 0 20k
G1 c 0 x 0 1m
R1 c 0 100k
C1 c 0 159.1549431n
G2 0 y c 0 1m
R2 y 0 20k
C2 y 0 1.591549431n
