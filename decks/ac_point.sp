* point @NAME@: @DEVICE@, L = @L@ um, VGS @VGS@ V, VDS @VDS@ V, VSB @VSB@ V, @DRIVEN@ driven
vg@NAME@   g@NAME@   0   dc @VG@ @AC_G@
vd@NAME@   d@NAME@   0   dc @VD@ @AC_D@
vs@NAME@   s@NAME@   0   dc 0 @AC_S@
vb@NAME@   b@NAME@   0   dc @VB@
x@NAME@   d@NAME@   g@NAME@   s@NAME@   b@NAME@   sky130_fd_pr__@DEVICE@   w=@W@ l=@L@ ad=@AD@ as=@AS@ pd=@PD@ ps=@PS@ nf=1
