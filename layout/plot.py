# ---------------------------------------------------------------------------
# plot.py: layer choice and PNG output shared by the layout plots
# ---------------------------------------------------------------------------


def show_only(view, shown):
    """Hide every layer of the view but the (layer, datatype) pairs in shown."""
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        view.set_layer_properties(it, props)
        it.next()


def save(view, png, width, height, text_size, script):
    """White background, black texts, the whole layout in view."""
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", str(text_size))
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"{script}: wrote {png}")
