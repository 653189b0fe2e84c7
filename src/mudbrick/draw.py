import klayout.db as db

NAME_PROPERTY = 61  # GDS property that carries an instance name


def layout_of(kit, cell):
    """A klayout.db Layout of the cell: one subcell for each device drawing, placed under the device's name."""
    layout = db.Layout()
    layout.dbu = kit.dbu
    layers = {}

    def layer(name):
        if name not in layers:
            if name not in kit.layers:
                raise KeyError(f"kit {kit.name} has no layer {name}")
            number, datatype = kit.layers[name]
            layers[name] = layout.layer(number, datatype)
        return layers[name]

    top = layout.create_cell(cell.name)
    drawn = {}
    devices, shapes, labels = cell.flat()
    for device in devices:
        template = device.template
        if template is None:
            raise ValueError(f"device {device.name} has no drawing")
        if device.at.x % kit.step or device.at.y % kit.step:
            raise ValueError(f"device {device.name} is placed off the {kit.step} nm grid at ({device.at.x}, {device.at.y})")
        if template.name not in drawn:
            sub = layout.create_cell(template.name)
            for shape in template.shapes:
                sub.shapes(layer(shape.layer)).insert(db.Box(*shape.box))
            drawn[template.name] = sub
        trans = db.Trans({"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}[device.at.orient],
                         device.at.x, device.at.y)
        instance = db.CellInstArray(drawn[template.name].cell_index(), trans)
        if device.is_transistor or device.is_resistor:
            top.insert(instance, layout.properties_id([[NAME_PROPERTY, instance_name(kit, device)]]))
        else:
            top.insert(instance)
    for shape in shapes:
        top.shapes(layer(shape.layer)).insert(db.Box(*shape.box))
    for label in labels:
        top.shapes(layer(label.layer)).insert(db.Text(label.text, label.x, label.y))
    return layout


def instance_name(kit, device):
    return kit.models.get("prefix", "X") + device.name


def write_gds(kit, cell, path):
    layout = layout_of(kit, cell)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)
    return layout


def instance_names(path):
    """Names of the named instances in a GDS file, as read back."""
    layout = db.Layout()
    layout.read(str(path))
    names = []
    for cell in layout.each_cell():
        for instance in cell.each_inst():
            if instance.prop_id:
                for key, value in layout.properties_array(instance.prop_id):
                    if key == NAME_PROPERTY:
                        names.append(value)
    return names
