v {xschem version=3.4.5 file_version=1.2
}
K {type=subcircuit}
* A symbol written here with a box and no pin
B 4 -40 -40 40 40 {}
