* point @NAME@: @DEVICE@, L = @L@ um, VGS @VGS@ V, VDS @VDS@ V, VSB @VSB@ V
vg@NAME@   g@NAME@   0   @VG@
vd@NAME@   d@NAME@   0   @VD@
vb@NAME@   b@NAME@   0   @VB@
x@NAME@   d@NAME@   g@NAME@   0   b@NAME@   sky130_fd_pr__@DEVICE@   w=@W@ l=@L@ ad=@AD@ as=@AS@ pd=@PD@ ps=@PS@ nf=1
