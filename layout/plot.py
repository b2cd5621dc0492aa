import sys
import klayout.lay as lay

# top metals hidden, so that the devices show under the routing
gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
for layer in view.each_layer():
    if layer.source_layer in (126, 134):
        layer.visible = False
view.zoom_fit()
view.save_image(png, 800, 800)
