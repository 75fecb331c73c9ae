import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# metals and MIM only, so the picture stays readable and small
shown = {(66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (64, 20), (65, 20)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()

view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
view.save_image(png, 800, max(200, int(800 * box.height() / box.width())))
