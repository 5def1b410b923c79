model fit: trim divider ratio at every code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdrive vout 0 1.8
xdiv vout 0 fb trim0 trim1 trim2 trim3 trim_divider
cw_fb fb 0 30f
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0

.control
set num_threads=1
echo code fb current > divider.txt
$CODE_RUNS
.endc
.end
