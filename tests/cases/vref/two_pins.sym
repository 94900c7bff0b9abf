v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
}
V {}
S {}
E {}
* A symbol written here for the pin reader: two pins and a drawn box
B 4 -40 -40 40 40 {}
B 5 -22.5 -2.5 -17.5 2.5 {name=A dir=in}
B 5 17.5 27.5 22.5 32.5 {name=Y dir=out propag=0}
