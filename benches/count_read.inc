* COUNT OF THE LAST TIME POINT
* Reads COUNT[16:0] at the last time point against half of VDDD (vector half), into the vector count.
let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  if v(c$bit)[last] gt half
    let count = count + weight
  end
  let weight = weight * 2
end
