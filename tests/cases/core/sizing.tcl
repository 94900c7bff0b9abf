# The core entries of the sizing of specs/vref.spec.
core {
    width 0.35
    devices {MP2 {w 40 l 5 units 4} MP1 {w 40 l 5 units 4} MP3 {w 40 l 5 units 6} MPB {w 40 l 5 units 1} MPT {w 40 l 5 units 2} MPV {w 40 l 5 units 1} MNS {w 3 l 8 units 17} MNR {w 3 l 8 units 16} MND {w 3 l 16 units 4} MNT {w 3 l 16 units 4} MLA {w 60 l 15 units 1} MLB {w 60 l 15 units 1} QA {units 1} QB {units 1} Q2 {units 4} Q1 {units 8} Q3 {units 1} MCX {w 20 l 10 units 1} MNX {w 3 l 16 units 1} MS1 {w 1 l 1 units 1} MS4 {w 0.42 l 20 units 1}}
    resistors {RS2 {pieces 1 length 721.1800000000001 ohms 5319165.3} RS1 {pieces 1 length 721.1800000000001 ohms 5319165.3} RS3 {pieces 1 length 480.795 ohms 3546100.7} RSPB {pieces 1 length 2884.625 ohms 21276599.1} RSB {pieces 1 length 961.5600000000001 ohms 7092193.0} RSR {pieces 1 length 1153.865 ohms 8510622.6} RSN {pieces 1 length 1085.9950000000001 ohms 8010017.7} RLA {pieces 1 length 1188.48 ohms 8765940.6} RLB {pieces 1 length 1188.48 ohms 8765940.6} RB {pieces 1 length 1084.635 ohms 7999986.5} RSU {pieces 1 length 271.18 ohms 1999993.7}}
}
