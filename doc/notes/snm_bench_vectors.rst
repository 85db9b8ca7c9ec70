Vectors lost between analyses in the snm bench
==============================================

The first snm bench built each butterfly in a new plot from the two DC plots by name (dc1, dc2 and so on) and kept the fresh threshold in a vector. Each dc and op analysis makes a new current plot, so vectors made with let before it can no longer be found, and plot names are not numbered predictably once setplot new and op are mixed. The bench printed an empty aged_shift_mv and wrote no curve files (first tt run of bench snm, schematic).

Each sweep now writes its own curve file right after its analysis, constants come in with .csparam, and the threshold before aging is carried in a set variable. The post step reads the two files of each butterfly and checks that they share one sweep.
