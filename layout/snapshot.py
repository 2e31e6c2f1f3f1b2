# PNG of a GDS with the kit's layer colours: klayout -zz -r snapshot.py -rd gds=FILE -rd png=FILE
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# devices, metals and the MIM, leaving out implants, blockages and vias, which only blur a whole-cell view
shown = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

view.zoom_fit()
view.save_image(png, int(width), int(height))
