"""Generated signoff configurations."""
import json
import sys
import tomllib

COPIED_TABLES = ("spice", "library", "cell")


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(map(toml_value, value)) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def toml_table(header, table):
    return [header, *(f"{key} = {toml_value(value)}" for key, value in table.items()), ""]


def configuration_text(project, tables):
    """The project's include and copied tables, then each (header, table) pair in order."""
    lines = [f"include = {toml_value(project['include'])}", ""]
    for table in COPIED_TABLES:
        if isinstance(project[table], list):
            for entry in project[table]:
                lines += toml_table(f"[[{table}]]", entry)
        else:
            lines += toml_table(f"[{table}]", project[table])
    for header, table in tables:
        lines += toml_table(header, table)
    return "\n".join(lines)


def write_configuration(path, project, tables, prefix):
    """Write the configuration to path once its copied tables read back as the project's."""
    try:
        text = configuration_text(project, tables)
    except TypeError as error:
        raise TypeError(f"{prefix}: {error}") from None

    # Check the copied tables
    copy = tomllib.loads(text)
    if any(copy[table] != project[table] for table in COPIED_TABLES):
        sys.exit(f"{prefix}: the generated configuration does not read back with the project's tables")
    path.write_text(text)
    return path
