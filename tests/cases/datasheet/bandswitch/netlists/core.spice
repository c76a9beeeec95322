* core, extracted by the project
