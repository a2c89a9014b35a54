# V_xx formulas as printed in "Analysis, Testing and Calibration of Charge Distribution
# SAR ADC Architecture with Split Capacitor", typed in from the paper's text with
# Vref = 1. Codes are written as in the tables: "8-15" is a range, "1,3" a list.
#
# Arrays are in the paper's C, LSB side first on each side. The 3+3 array is the
# paper's Fig. 11. The 2- and 4-capacitor arrays of section 4.1 are not drawn in the
# text: each side keeps its C, 2C, ... weights, the LSB side is scaled so that Eq. 5
# holds, and the result matches Table 4 (Cs = 4C and 20C, A = 16 and 17).

[array.split_3_3]
lsb = [8, 16, 32]
msb = [8, 16, 32]
cs = 8

[array.split_2_4]
lsb = [4, 8]
msb = [4, 8, 16, 32]
cs = 4

[array.split_4_2]
lsb = [4, 8, 16, 32]
msb = [16, 32]
cs = 20

[[table]]
name = "Eq. 20"
array = "split_3_3"
rows = [["0-63", "xx/63"]]

[[table]]
name = "Table 1"
array = "split_3_3"
change = {cp_mid = "alpha"}
rows = [
    ["0-7", "8*xx/(63*8 + 8*alpha)"],
    ["8-15", "(8*xx + alpha)/(63*8 + 8*alpha)"],
    ["16-23", "(8*xx + 2*alpha)/(63*8 + 8*alpha)"],
    ["24-31", "(8*xx + 3*alpha)/(63*8 + 8*alpha)"],
    ["32-39", "(8*xx + 4*alpha)/(63*8 + 8*alpha)"],
    ["40-47", "(8*xx + 5*alpha)/(63*8 + 8*alpha)"],
    ["48-55", "(8*xx + 6*alpha)/(63*8 + 8*alpha)"],
    ["56-63", "(8*xx + 7*alpha)/(63*8 + 8*alpha)"],
]

[[table]]
name = "Table 2"
array = "split_2_4"
change = {cp_mid = "alpha"}
rows = [
    ["0-3", "4*xx/(63*4 + 16*alpha)"],
    ["4-7", "(4*xx + alpha)/(63*4 + 16*alpha)"],
    ["8-11", "(4*xx + 2*alpha)/(63*4 + 16*alpha)"],
    ["12-15", "(4*xx + 3*alpha)/(63*4 + 16*alpha)"],
    ["16-19", "(4*xx + 4*alpha)/(63*4 + 16*alpha)"],
    ["20-23", "(4*xx + 5*alpha)/(63*4 + 16*alpha)"],
    ["24-27", "(4*xx + 6*alpha)/(63*4 + 16*alpha)"],
    ["28-31", "(4*xx + 7*alpha)/(63*4 + 16*alpha)"],
]

[[table]]
name = "Table 3"
array = "split_4_2"
change = {cp_mid = "alpha"}
rows = [
    ["0-15", "20*xx/(63*20 + 17*alpha)"],
    ["16-31", "(20*xx + 4*alpha)/(63*20 + 17*alpha)"],
    ["32-47", "(20*xx + 8*alpha)/(63*20 + 17*alpha)"],
    ["48-63", "(20*xx + 12*alpha)/(63*20 + 17*alpha)"],
]

[[table]]
name = "Eq. 25, 3 capacitors on the left"
array = "split_3_3"
change = {cp_top = "beta"}
rows = [["0-63", "xx/(63 + beta)"]]

[[table]]
name = "Eq. 25, 2 capacitors on the left"
array = "split_2_4"
change = {cp_top = "beta"}
rows = [["0-63", "xx/(63 + beta)"]]

[[table]]
name = "Eq. 25, 4 capacitors on the left"
array = "split_4_2"
change = {cp_top = "beta"}
rows = [["0-63", "xx/(63 + beta)"]]

[[table]]
name = "Table 5"
array = "split_3_3"
change = {cs = "8 + gamma"}
rows = [
    ["0-7", "(8*xx + gamma*xx)/(63*8 + 14*gamma)"],
    ["8-15", "(8*xx + gamma*(xx - 7))/(63*8 + 14*gamma)"],
    ["16-23", "(8*xx + gamma*(xx - 14))/(63*8 + 14*gamma)"],
    ["24-31", "(8*xx + gamma*(xx - 21))/(63*8 + 14*gamma)"],
    ["32-39", "(8*xx + gamma*(xx - 28))/(63*8 + 14*gamma)"],
    ["40-47", "(8*xx + gamma*(xx - 35))/(63*8 + 14*gamma)"],
    ["48-55", "(8*xx + gamma*(xx - 42))/(63*8 + 14*gamma)"],
    ["56-63", "(8*xx + gamma*(xx - 49))/(63*8 + 14*gamma)"],
]

[[table]]
name = "Table 6"
array = "split_3_3"
change = {msb = ["8 + gamma", "16", "32"]}
rows = [
    ["8-15,24-31,40-47,56-63", "(8*xx + 8*gamma)/(63*8 + 8*gamma)"],
    ["0-7,16-23,32-39,48-55", "8*xx/(63*8 + 8*gamma)"],
]

[[table]]
name = "Table 7"
array = "split_3_3"
change = {msb = ["8", "16 + gamma", "32"]}
rows = [
    ["16-31,48-63", "(8*xx + 8*gamma)/(63*8 + 8*gamma)"],
    ["0-15,32-47", "8*xx/(63*8 + 8*gamma)"],
]

[[table]]
name = "Table 8"
array = "split_3_3"
change = {lsb = ["8 + gamma", "16", "32"]}
rows = [
    ["1,3,5,7", "(8*xx + gamma)/(63*8 + 8*gamma)"],
    ["9,11,13,15", "(8*xx + 2*gamma)/(63*8 + 8*gamma)"],
    ["17,19,21,23", "(8*xx + 3*gamma)/(63*8 + 8*gamma)"],
    ["25,27,29,31", "(8*xx + 4*gamma)/(63*8 + 8*gamma)"],
    ["33,35,37,39", "(8*xx + 5*gamma)/(63*8 + 8*gamma)"],
    ["41,43,45,47", "(8*xx + 6*gamma)/(63*8 + 8*gamma)"],
    ["49,51,53,55", "(8*xx + 7*gamma)/(63*8 + 8*gamma)"],
    ["57,59,61,63", "(8*xx + 8*gamma)/(63*8 + 8*gamma)"],
    ["0,2,4,6", "8*xx/(63*8 + 8*gamma)"],
    ["8,10,12,14", "(8*xx + gamma)/(63*8 + 8*gamma)"],
    ["16,18,20,22", "(8*xx + 2*gamma)/(63*8 + 8*gamma)"],
    ["24,26,28,30", "(8*xx + 3*gamma)/(63*8 + 8*gamma)"],
    ["32,34,36,38", "(8*xx + 4*gamma)/(63*8 + 8*gamma)"],
    ["40,42,44,46", "(8*xx + 5*gamma)/(63*8 + 8*gamma)"],
    ["48,50,52,54", "(8*xx + 6*gamma)/(63*8 + 8*gamma)"],
    ["56,58,60,62", "(8*xx + 7*gamma)/(63*8 + 8*gamma)"],
]

[[table]]
name = "Table 9"
array = "split_3_3"
change = {lsb = ["8", "16 + gamma", "32"]}
rows = [
    ["2,3,6,7", "(8*xx + gamma)/(63*8 + 8*gamma)"],
    ["10,11,14,15", "(8*xx + 2*gamma)/(63*8 + 8*gamma)"],
    ["18,19,22,23", "(8*xx + 3*gamma)/(63*8 + 8*gamma)"],
    ["26,27,30,31", "(8*xx + 4*gamma)/(63*8 + 8*gamma)"],
    ["34,35,38,39", "(8*xx + 5*gamma)/(63*8 + 8*gamma)"],
    ["42,43,46,47", "(8*xx + 6*gamma)/(63*8 + 8*gamma)"],
    ["50,51,54,55", "(8*xx + 7*gamma)/(63*8 + 8*gamma)"],
    ["58,59,62,63", "(8*xx + 8*gamma)/(63*8 + 8*gamma)"],
    ["0,1,4,5", "8*xx/(63*8 + 8*gamma)"],
    ["8,9,12,13", "(8*xx + gamma)/(63*8 + 8*gamma)"],
    ["16,17,20,21", "(8*xx + 2*gamma)/(63*8 + 8*gamma)"],
    ["24,25,28,29", "(8*xx + 3*gamma)/(63*8 + 8*gamma)"],
    ["32,33,36,37", "(8*xx + 4*gamma)/(63*8 + 8*gamma)"],
    ["40,41,44,45", "(8*xx + 5*gamma)/(63*8 + 8*gamma)"],
    ["48,49,52,53", "(8*xx + 6*gamma)/(63*8 + 8*gamma)"],
    ["56,57,60,61", "(8*xx + 7*gamma)/(63*8 + 8*gamma)"],
]

# Section 6, where gamma takes its value and the denominators are printed as numbers

[[table]]
name = "Table 10"
array = "split_3_3"
change = {msb = ["8 + 0.96", "16", "32"]}
rows = [
    ["8-15,24-31,40-47,56-63", "(8*xx + 7.68)/511.68"],
    ["0-7,16-23,32-39,48-55", "8*xx/511.68"],
]

[[table]]
name = "Table 11"
array = "split_3_3"
change = {lsb = ["8", "16 - 0.96", "32"]}
rows = [
    ["2,3,6,7", "(8*xx - 0.96)/496.32"],
    ["10,11,14,15", "(8*xx - 1.92)/496.32"],
    ["18,19,22,23", "(8*xx - 2.88)/496.32"],
    ["26,27,30,31", "(8*xx - 3.84)/496.32"],
    ["34,35,38,39", "(8*xx - 4.8)/496.32"],
    ["42,43,46,47", "(8*xx - 5.76)/496.32"],
    ["50,51,54,55", "(8*xx - 6.72)/496.32"],
    ["58,59,62,63", "(8*xx - 7.68)/496.32"],
    ["0,1,4,5", "8*xx/496.32"],
    ["8,9,12,13", "(8*xx - 0.96)/496.32"],
    ["16,17,20,21", "(8*xx - 1.92)/496.32"],
    ["24,25,28,29", "(8*xx - 2.88)/496.32"],
    ["32,33,36,37", "(8*xx - 3.84)/496.32"],
    ["40,41,44,45", "(8*xx - 4.8)/496.32"],
    ["48,49,52,53", "(8*xx - 5.76)/496.32"],
    ["56,57,60,61", "(8*xx - 6.72)/496.32"],
]

[[table]]
name = "Table 12"
array = "split_3_3"
change = {cs = "8 + 1.2"}
rows = [
    ["0-7", "(8*xx + 1.2*xx)/520.8"],
    ["8-15", "(8*xx + 1.2*(xx - 7))/520.8"],
    ["16-23", "(8*xx + 1.2*(xx - 14))/520.8"],
    ["24-31", "(8*xx + 1.2*(xx - 21))/520.8"],
    ["32-39", "(8*xx + 1.2*(xx - 28))/520.8"],
    ["40-47", "(8*xx + 1.2*(xx - 35))/520.8"],
    ["48-55", "(8*xx + 1.2*(xx - 42))/520.8"],
    ["56-63", "(8*xx + 1.2*(xx - 49))/520.8"],
]

# Correction factors of Case 1, for the rows of Table 10
[[correction]]
name = "Eq. 37"
table = "Table 10"
codes = "8-15,24-31,40-47,56-63"
factor = "511.68*xx/(63*(8*xx + 7.68))"

[[correction]]
name = "Eq. 38"
table = "Table 10"
codes = "1-7,16-23,32-39,48-55"
factor = "511.68/(63*8)"
