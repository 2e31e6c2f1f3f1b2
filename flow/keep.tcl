# Hand-placed output buffers
# The RTL drives every output through an sg13g2_buf_2. We mark them
# dont_touch, because timing-driven placement otherwise removes them and
# leaves the flops driving the analog loads. The clock gate must stay free,
# because the tree builder rewires its clock pin.
set_dont_touch [get_cells u_*_buffer]
