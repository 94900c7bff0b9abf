# The start-up and filter entries of the sizing of specs/vref.spec.
core {
    width 0.35
    devices {MP2 {w 40 l 5 units 4} MCX {w 20 l 10 units 1} MNX {w 3 l 16 units 1} MS1 {w 1 l 1 units 1} MS4 {w 0.42 l 20 units 1}}
    resistors {RS2 {pieces 1 length 721.18 ohms 5319165.3} RSU {pieces 1 length 271.18 ohms 1999993.7}}
    filter {w 22 l 22}
}
