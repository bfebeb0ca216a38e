div4 choice of trim and divide temperatures with no corner temperature given

Vdummy a 0 1
Rdummy a 0 1k

.control
set num_threads=1
set numdgt=10
op
.include benches/measure/div4_runs.ngspice
let index = 0
while index lt runs
  let trimmed = trim_temp[index]
  let divided = divide_temp[index]
  echo "run $&index trimmed at $&trimmed divided at $&divided"
  let index = index + 1
end
echo "runs = $&runs"
.endc
.end
