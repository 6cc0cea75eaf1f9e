.control
* VIRTUAL GROUND DIP
let first = (start + warmup * period) / grid
let last = length(time) - 1
let g_low = vecmin(v(xdut.gp)[first,last])
let g_low_n = vecmin(v(xdut.gn)[first,last])
if g_low_n < g_low
  let g_low = g_low_n
end
echo "g_min_v = $&g_low"
.endc
