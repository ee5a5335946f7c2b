# ----------------------------------------------------------------------------
# ports.tcl    port list of gilbert_mult
# ----------------------------------------------------------------------------

# The order below is the port order of the .subckt line, the port numbers
# of the layout (and so the LEF) and the instance line of the bench harness.

set ports {
    vdd    {use power   class inout}
    vss    {use ground  class inout}
    xp     {use signal  class input}
    xn     {use signal  class input}
    yp     {use signal  class input}
    yn     {use signal  class input}
    outp   {use signal  class output}
    outn   {use signal  class output}
    ibias  {use signal  class input}
}
