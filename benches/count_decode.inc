* The logic's count as read back on n0 (lsb) to n12, and its stall flag, at the last time point of a run.
* Included in the .control section of whole.sp and logic_power.sp after their tran; each deck first sets the
* vector half_supply, the level above which a pin reads as 1.
let count=0
let weight=1
foreach bit n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12
  let level=v($bit)[length(time)-1]
  let count=count+weight*(level gt half_supply)
  let weight=2*weight
end
let stalled=v(stall)[length(time)-1] gt half_supply
