* @DEVICE@, L = @L@ um: drain sense and its 1 ohm transresistance
v@NAME@   @DRAIN@   d@NAME@   0
x@NAME@   d@NAME@   @GATE@   0   @BULK@   sky130_fd_pr__@DEVICE@   w=@W@ l=@L@ ad=@AD@ as=@AS@ pd=@PD@ ps=@PS@ nf=1
h@NAME@   n@NAME@   0   v@NAME@   1
