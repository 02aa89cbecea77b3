transmission gate on-resistance against passed level, lvt devices, n-well at vcm
.param wn=12 wp=12 level=0.9
vdd vdd 0 {vdd}
vvcm vcm 0 0.9
va a 0 {level}
vb b a 0
xn a vdd b 0 sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp a 0 b vcm sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.control
set num_threads=1
foreach w 2 6 8 12
  foreach lv 0.80 0.90 1.00
    alterparam wn=$w
    alterparam wp=$w
    alterparam level=$lv
    reset
    op
    let r = 1/(@m.xn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xp.msky130_fd_pr__pfet_01v8_lvt[gds])
    echo "w=$w level=$lv r=$&r"
  end
end
.endc
.end
