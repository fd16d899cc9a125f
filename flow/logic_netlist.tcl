yosys -import

read_liberty -lib $::env(LIBERTY)
read_slang $::env(RTL) --top lna_ctrl

synth -top lna_ctrl -flatten
dfflibmap -liberty $::env(LIBERTY)
abc -liberty $::env(LIBERTY)
opt_clean -purge

# constants from tie cells, and a buffer wherever an output is wired straight to another port
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert
stat -liberty $::env(LIBERTY)
write_json $::env(JSON)
