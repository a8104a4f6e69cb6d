# ARDEF technology numbers for sky130A (um). Generated code never hard-codes these:
# drawing procs read them with [ardef::r KEY]. Each entry: {value rule-id/meaning}.
namespace eval ardef {
  variable rules [dict create \
    grid          {0.005  "manufacturing grid"} \
    site_w        {0.46   "site width (tech LEF unithd)"} \
    row_h         {2.72   "single row height"} \
    cell_h        {5.44   "double-height cell (two rows)"} \
    m1_rail_hw    {0.24   "met1 power rail half width (kit rails 0.48)"} \
    li_rail_hw    {0.085  "li1 power rail half width (KIT_NOTES: 0.17 under met1 rail)"} \
    rail_via_dx   {0.46   "mcon pitch along rails"} \
    poly_w        {0.15   poly.1a} \
    poly_s        {0.21   poly.2} \
    poly_ext      {0.13   poly.8} \
    diff_s        {0.27   difftap.3} \
    diff_edge     {0.135  "half of difftap.3 at the cell edge"} \
    gate_pitch    {0.46   "gate pitch in shared diffusion (>= pad/2 + poly.2 + poly_w/2)"} \
    sd_off        {0.22   "gencell S/D contact centre from gate centre"} \
    dev_hx        {0.365  "gencell nf=1 diffusion half length"} \
    licon         {0.17   licon.1} \
    gencell_li_ext {0.02  "gencell S/D li past the diffusion edge"} \
    sd_cont_inset {0.06   "gencell S/D contact inset from the diffusion's long edges"} \
    pc_diff       {0.19   licon.14} \
    pc_pdiff      {0.235  "licon.9 + psdm.5a"} \
    pc_enc        {0.05   licon.8} \
    pc_enc1       {0.08   licon.8a} \
    npc_enc       {0.1    "npc around a poly licon as Magic writes it (licon.6 asks 0.045)"} \
    npc_s         {0.27   npc.2} \
    li_w          {0.17   li.1} \
    li_s          {0.17   li.3} \
    li_enc1       {0.08   li.5} \
    li_area       {0.0561 li.6} \
    mcon          {0.17   ct.1} \
    mcon_s        {0.19   ct.2} \
    m1_w          {0.14   m1.1} \
    m1_s          {0.14   m1.2} \
    m1_enc        {0.03   m1.4} \
    m1_enc1       {0.06   m1.5} \
    m1_area       {0.083  m1.6} \
    via1          {0.15   via.1a} \
    via1_enc      {0.055  "via.4a / m2.4"} \
    via1_enc1     {0.085  "via.5a / m2.5"} \
    m2_w          {0.14   m2.1} \
    m2_s          {0.14   m2.2} \
    m3_w          {0.30   m3.1} \
    m3_s          {0.30   m3.2} \
    nwell_pdiff   {0.18   difftap.8} \
    nwell_ndiff   {0.34   difftap.9} \
    ndiff_y0      {0.275  "nmos diffusion bottom: gencell li (0.02 past diff) stays li.3 from the li rail"} \
    pdiff_y1      {2.445  "pmos diffusion top: gencell li stays li.3 from the li rail"} \
    nwell_y0      {1.305  "nwell bottom edge in a normal row (kit)"} \
    nwell_ox      {0.19   "nwell overhang past the cell edge (kit)"} \
    nsdm_y1       {1.015  "nsdm hint top in a normal row (kit)"} \
    psdm_y0       {1.355  "psdm hint bottom in a normal row (kit)"} \
    hvtp_y0       {1.25   "hvtp hint bottom in a normal row (kit)"} \
    impl_ox       {0.19   "implant hint overhang past rails (kit)"} \
  ]
}
