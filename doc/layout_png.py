"""Writes doc/layout.png from build/gds/lna_core.gds; run by `make layout-png`."""
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout("build/gds/lna_core.gds", True)
view.max_hier()
view.zoom_fit()
view.save_image("doc/layout.png", 900, 900)
