use std::path::{Path, PathBuf};
use std::process::Command;

use keslice::layout::{Cell, CellClass, Rect, Shape};
use keslice::tech::Layer;
use keslice::template::{check_tap_pitch, tap_pitch, Template, DEFAULT_PATH};
use keslice::{cell_views, cells, gds, lef, row_tap_pitch, slice_draw, tap_diffusion_width, Outputs};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn template() -> Template {
    Template::load(&root().join(DEFAULT_PATH)).expect("the row template loads")
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

fn scratch(name: &str) -> PathBuf {
    let folder = root().join("target/test-scratch").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

// TEMPLATE

#[test]
fn template_reads_the_row() {
    let template = template();
    assert_eq!(template.height, 4080);
    assert_eq!(template.site_width, 460);
    assert_eq!(template.track_y(0), 170);
    assert_eq!(template.site_x(2), 1150);
}

#[test]
fn missing_template_names_the_file() {
    let path = case("no_such_row.toml");
    let error = Template::load(&path).unwrap_err();
    assert!(error.contains("no_such_row.toml"), "{}", error);
}

#[test]
fn garbled_key_names_the_file_and_key() {
    let error = Template::load(&case("row_garbled_height.toml")).unwrap_err();
    assert!(error.contains("row_garbled_height.toml"), "{}", error);
    assert!(error.contains("row.height"), "{}", error);
}

#[test]
fn missing_key_names_the_file_and_key() {
    let error = Template::load(&case("row_missing_key.toml")).unwrap_err();
    assert!(error.contains("row_missing_key.toml"), "{}", error);
    assert!(error.contains("nwell_bottom"), "{}", error);
}

#[test]
fn off_grid_length_fails() {
    let error = Template::load(&case("row_off_grid.toml")).unwrap_err();
    assert!(error.contains("row.track_offset"), "{}", error);
}

// TAP PITCH

#[test]
fn tap_pitch_from_the_latch_up_distance() {
    let template = template();
    let pitch = row_tap_pitch(&template).unwrap();

    // twice 15 um plus the 0.17 um tap diffusion is 30.17 um, or 65 sites of 0.46 um
    assert_eq!(pitch, 29900);
    assert_eq!(pitch % template.site_width, 0);
}

#[test]
fn tap_pitch_one_site_longer_fails() {
    let template = template();
    let pitch = tap_pitch(&template, 170).unwrap();
    assert!(check_tap_pitch(&template, pitch, 170).is_ok());
    let error = check_tap_pitch(&template, pitch + template.site_width, 170).unwrap_err();
    assert!(error.contains("LU.2") && error.contains("LU.3"), "{}", error);
}

#[test]
fn tap_pitch_just_past_the_distance_fails() {
    let template = template();
    // the gap between the diffusions is 30.00 um at the limit and 30.01 um past it, on either side of a wider tap
    assert!(check_tap_pitch(&template, 30360, 360).is_ok());
    assert!(check_tap_pitch(&template, 30360, 350).is_err());
    assert!(check_tap_pitch(&template, 29900, 0).is_err());
    assert!(check_tap_pitch(&template, 29910, 170).is_err());
}

fn made_up_tap(widths: &[i32]) -> Cell {
    Cell {
        name: "made_up_tap".to_string(),
        width: 460,
        height: 4080,
        class: CellClass::WellTap,
        shapes: widths
            .iter()
            .enumerate()
            .map(|(index, width)| Shape {
                layer: Layer::Tap,
                rect: Rect::new(100, 300 + 2000 * index as i32, 100 + width, 900 + 2000 * index as i32),
                net: None,
            })
            .collect(),
        pins: Vec::new(),
    }
}

#[test]
fn tap_diffusion_takes_the_narrower_in_either_order() {
    assert_eq!(tap_diffusion_width(&made_up_tap(&[170, 260])).unwrap(), 170);
    assert_eq!(tap_diffusion_width(&made_up_tap(&[260, 170])).unwrap(), 170);
    assert!(tap_diffusion_width(&made_up_tap(&[])).is_err());
}

// GDS AND LEF

#[test]
fn gds_reads_back_for_every_cell() {
    let template = template();
    for name in cells::NAMES {
        let cell = cells::build(name, &template).unwrap();
        let library = gds::from_bytes(&gds::to_bytes(&cell).unwrap()).unwrap();
        assert_eq!(library.structs.len(), 1);
        let structure = &library.structs[0];
        assert_eq!(structure.name, *name);

        let mut boundaries = 0;
        let mut labels = Vec::new();
        for element in &structure.elems {
            match element {
                gds21::GdsElement::GdsBoundary(_) => boundaries += 1,
                gds21::GdsElement::GdsTextElem(text) => labels.push(text.string.clone()),
                other => panic!("{}: unexpected element {:?}", name, other),
            }
        }
        assert_eq!(boundaries, cell.shapes.len() + cell.pins.len(), "{}", name);
        for pin in &cell.pins {
            assert!(labels.contains(&pin.name), "{}: no label {}", name, pin.name);
        }
    }
}

#[test]
fn lef_reads_back_for_every_cell() {
    let template = template();
    let folder = scratch("lef_read_back");
    for name in cells::NAMES {
        let cell = cells::build(name, &template).unwrap();
        let text = lef::to_string(&lef::abstract_of(&cell, &template), name).unwrap();
        let path = folder.join(format!("{}.lef", name));
        std::fs::write(&path, &text).unwrap();
        let library = lef21::LefLibrary::open(&path).unwrap();
        let read = &library.macros[0];
        assert_eq!(read.name, *name);
        assert_eq!(read.site.as_deref(), Some("ke12site"));
        let mut names: Vec<&str> = read.pins.iter().map(|pin| pin.name.as_str()).collect();
        names.sort();
        let mut expected: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
        expected.sort();
        assert_eq!(names, expected);
    }
    let site = lef::to_string(&lef::site(&template), "site").unwrap();
    assert!(site.contains("SITE ke12site\n") && site.contains("SIZE 0.46 BY 4.08 ;"), "{}", site);
}

/// Width in sites and area by hand: sites times 0.46 um, times the 4.08 um row.
#[test]
fn lef_size_matches_a_hand_calculation() {
    let template = template();
    let expected = [
        ("ke12_inv_1", "1.38", 5.6304),
        ("ke12_inv_4", "2.3", 9.384),
        ("ke12_buf_2", "2.3", 9.384),
        ("ke12_nor2b_1", "2.3", 9.384),
        ("ke12_dlytrim_1", "6.9", 28.152),
        ("ke12_pnor8en_1", "5.98", 24.3984),
        ("ke12_dff_1", "8.74", 35.6592),
        ("ke12_tap_1", "0.46", 1.8768),
    ];
    for (name, width, area) in expected {
        let cell = cells::build(name, &template).unwrap();
        let text = lef::to_string(&lef::abstract_of(&cell, &template), name).unwrap();
        assert!(text.contains(&format!("SIZE {} BY 4.08 ;", width)), "{}", text);
        let drawn = cell.width as f64 * cell.height as f64 / 1.0e6;
        assert!((drawn - area).abs() < 1e-9, "{}: {} against {}", name, drawn, area);
    }
}

#[test]
fn two_builds_give_identical_bytes() {
    let template = template();
    let names: Vec<String> = cells::NAMES.iter().map(|name| name.to_string()).collect();
    let outputs = Outputs {
        gds: PathBuf::from("gds"),
        lef: PathBuf::from("lef"),
    };
    let first = cell_views(&template, &names, &outputs).unwrap();
    std::thread::sleep(std::time::Duration::from_millis(1100));
    let second = cell_views(&template, &names, &outputs).unwrap();
    assert_eq!(first.len(), second.len());
    for (a, b) in first.iter().zip(second.iter()) {
        assert_eq!(a.path, b.path);
        assert!(a.bytes == b.bytes, "{} differs between builds", a.path.display());
    }
}

// PINS

#[test]
fn signal_pins_sit_on_the_site_and_track_grid() {
    let template = template();
    for name in cells::NAMES {
        let cell = cells::build(name, &template).unwrap();
        for pin in cell.pins.iter().filter(|pin| pin.layer == Layer::Li1) {
            let x = (pin.rect.x0 + pin.rect.x1) / 2;
            let y = (pin.rect.y0 + pin.rect.y1) / 2;
            assert_eq!((x - template.pin_x_offset) % template.pin_x_pitch, 0, "{} {}", name, pin.name);
            assert_eq!((y - template.pin_y_offset) % template.pin_y_pitch, 0, "{} {}", name, pin.name);
            assert!(cell.outline().contains(&pin.rect));
        }
    }
}

#[test]
fn logic_cells_hold_no_tap() {
    let template = template();
    for name in cells::NAMES {
        let cell = cells::build(name, &template).unwrap();
        let taps = cell.on(Layer::Tap).count();
        match cell.class {
            CellClass::WellTap => assert_eq!(taps, 2, "{}", name),
            _ => assert_eq!(taps, 0, "{}", name),
        }
    }
}

// BAD INPUT

fn keslice(arguments: &[&str], pdk_root: Option<&Path>) -> (bool, String) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_keslice"));
    command.args(arguments).current_dir(root());
    match pdk_root {
        Some(path) => command.env("PDK_ROOT", path),
        None => command.env_remove("PDK_ROOT"),
    };
    let output = command.output().unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).to_string())
}

#[test]
fn help_prints_the_usage_and_succeeds() {
    let output = Command::new(env!("CARGO_BIN_EXE_keslice")).arg("--help").output().unwrap();
    assert!(output.status.success());
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(text.starts_with("usage: keslice cells"), "{}", text);
    assert!(!text.contains("unknown command"), "{}", text);
}

#[test]
fn unknown_command_fails_with_the_usage() {
    let (passed, error) = keslice(&["nokit"], None);
    assert!(!passed);
    assert!(error.contains("unknown command nokit") && error.contains("usage:"), "{}", error);
}

fn lef_folder_is_empty(folder: &Path) -> bool {
    std::fs::read_dir(folder).map(|mut entries| entries.next().is_none()).unwrap_or(true)
}

#[test]
fn unknown_cell_fails_and_writes_nothing() {
    let folder = scratch("unknown_cell");
    let lef = folder.join("lef").display().to_string();
    let gds = folder.join("gds").display().to_string();
    let kit = std::env::var_os("PDK_ROOT").map(PathBuf::from);
    let Some(kit) = kit else {
        panic!("PDK_ROOT must name the kit for this test");
    };
    let (ok, error) = keslice(&["cells", "--lef", &lef, "--gds", &gds, "ke12_inv_1", "ke12_nand9_1"], Some(&kit));
    assert!(!ok);
    assert_eq!(error.trim().lines().count(), 1, "{}", error);
    assert!(error.contains("unknown cell 'ke12_nand9_1'"), "{}", error);
    assert!(lef_folder_is_empty(&folder.join("lef")) && lef_folder_is_empty(&folder.join("gds")));
}

#[test]
fn missing_kit_path_fails() {
    let folder = scratch("missing_kit");
    let lef = folder.join("lef").display().to_string();
    let (ok, error) = keslice(&["cells", "--lef", &lef], None);
    assert!(!ok);
    assert!(error.contains("PDK_ROOT is not set"), "{}", error);

    let (ok, error) = keslice(&["cells", "--lef", &lef], Some(&case("nokit")));
    assert!(!ok);
    assert!(error.contains("holds no sky130A"), "{}", error);
    assert!(lef_folder_is_empty(&folder.join("lef")));
}

#[test]
fn garbled_template_fails_with_one_line() {
    let folder = scratch("garbled_template");
    let lef = folder.join("lef").display().to_string();
    let kit = std::env::var_os("PDK_ROOT").map(PathBuf::from).expect("PDK_ROOT");
    let template = case("row_garbled_height.toml").display().to_string();
    let (ok, error) = keslice(&["cells", "--template", &template, "--lef", &lef], Some(&kit));
    assert!(!ok);
    assert_eq!(error.trim().lines().count(), 1, "{}", error);
    assert!(error.contains("row.height"), "{}", error);
    assert!(lef_folder_is_empty(&folder.join("lef")));
}

#[test]
fn layer_table_against_a_wrong_map_fails() {
    let error = keslice::tech::check_against_kit(&case("nokit_map")).unwrap_err();
    assert!(error.contains("li1.drawing"), "{}", error);
    let error = keslice::tech::check_against_kit(&case("nokit")).unwrap_err();
    assert!(error.contains("sky130A.map"), "{}", error);
}

#[test]
fn layer_table_agrees_with_the_kit() {
    let kit = std::env::var_os("PDK_ROOT").map(PathBuf::from).expect("PDK_ROOT");
    keslice::tech::check_against_kit(&kit).unwrap();
}

// PIN ACCESS

/// Pins whose met1 landing is known to meet a met1 obstruction, each listed in signoff/pending.
const PIN_ACCESS_MISSES: &[(&str, &str)] = &[];

/// A router reaches an li1 pin through an mcon on the pin square and a met1 pad around it
/// (m1.4 and m1.5), which must keep m1.2 from every met1 shape of the cell that is not the pin's
/// own net. OpenROAD's pin access also wants a wire of the least met1 width to leave the mcon
/// in one of the four directions, reaching ESCAPE past the mcon's centre.
const ESCAPE: i32 = 490;

fn blocked_pins(cell: &Cell) -> Vec<String> {
    use keslice::tech::{MET1_OVER_MCON, MET1_OVER_MCON_END, MET1_SPACE, MET1_WIDTH};
    let mut blocked = Vec::new();
    for pin in cell.pins.iter().filter(|pin| pin.layer == Layer::Li1) {
        let clear = |landing: &Rect| {
            cell.on(Layer::Met1).filter(|shape| shape.net.as_deref() != Some(pin.name.as_str())).all(|shape| {
                let gap_x = (shape.rect.x0 - landing.x1).max(landing.x0 - shape.rect.x1);
                let gap_y = (shape.rect.y0 - landing.y1).max(landing.y0 - shape.rect.y1);
                gap_x >= MET1_SPACE || gap_y >= MET1_SPACE
            })
        };
        let landings = [
            pin.rect.grow(MET1_OVER_MCON_END, MET1_OVER_MCON),
            pin.rect.grow(MET1_OVER_MCON, MET1_OVER_MCON_END),
        ];
        let (x, y) = ((pin.rect.x0 + pin.rect.x1) / 2, (pin.rect.y0 + pin.rect.y1) / 2);
        let half = MET1_WIDTH / 2;
        let wires = [
            Rect::new(x - half, y - half, x + ESCAPE, y + half),
            Rect::new(x - ESCAPE, y - half, x + half, y + half),
            Rect::new(x - half, y - half, x + half, y + ESCAPE),
            Rect::new(x - half, y - ESCAPE, x + half, y + half),
        ];
        if !landings.iter().any(clear) || !wires.iter().any(clear) {
            blocked.push(pin.name.clone());
        }
    }
    blocked
}

#[test]
fn every_pin_has_a_met1_landing_apart_from_the_listed_misses() {
    let template = template();
    let mut found = Vec::new();
    for name in cells::NAMES {
        let cell = cells::build(name, &template).unwrap();
        for pin in blocked_pins(&cell) {
            found.push((name.to_string(), pin));
        }
    }
    let listed: Vec<(String, String)> = PIN_ACCESS_MISSES.iter().map(|(cell, pin)| (cell.to_string(), pin.to_string())).collect();
    println!("pins without a met1 landing: {:?}", found);
    assert_eq!(found, listed, "a pin gained or lost its met1 landing; update the list and signoff/pending");
}

#[test]
fn a_met1_shape_beside_a_pin_blocks_it() {
    let template = template();
    let mut cell = cells::build("ke12_inv_1", &template).unwrap();
    assert!(blocked_pins(&cell).is_empty());
    let pin = cell.pin("A").unwrap().rect;
    // just inside m1.2 of the wider landing on the left, and on every side of the narrower one
    let wall = Rect::new(pin.x0 - 60 - 139 - 140, pin.y0 - 400, pin.x0 - 60 - 139, pin.y1 + 400);
    cell.shapes.push(Shape { layer: Layer::Met1, rect: wall, net: Some("Y".into()) });
    assert!(blocked_pins(&cell).is_empty(), "the narrower landing still clears the wall");
    let ring = [
        Rect::new(pin.x0 - 30 - 139 - 140, pin.y0 - 600, pin.x0 - 30 - 139, pin.y1 + 600),
        Rect::new(pin.x1 + 30 + 139, pin.y0 - 600, pin.x1 + 30 + 139 + 140, pin.y1 + 600),
    ];
    for rect in ring {
        cell.shapes.push(Shape { layer: Layer::Met1, rect, net: Some("Y".into()) });
    }
    let top = Rect::new(pin.x0 - 600, pin.y1 + 30 + 139, pin.x1 + 600, pin.y1 + 30 + 139 + 140);
    let bottom = Rect::new(pin.x0 - 600, pin.y0 - 30 - 139 - 140, pin.x1 + 600, pin.y0 - 30 - 139);
    cell.shapes.push(Shape { layer: Layer::Met1, rect: top, net: Some("Y".into()) });
    cell.shapes.push(Shape { layer: Layer::Met1, rect: bottom, net: Some("Y".into()) });
    assert_eq!(blocked_pins(&cell), vec!["A".to_string()]);
}

#[test]
fn met1_shapes_round_a_clear_landing_block_its_way_out() {
    let template = template();
    let mut cell = cells::build("ke12_inv_1", &template).unwrap();
    let pin = cell.pin("A").unwrap().rect;
    let (x, y) = ((pin.x0 + pin.x1) / 2, (pin.y0 + pin.y1) / 2);
    // 350 nm from the pin's centre on every side, m1.2 from either landing
    let walls = [
        Rect::new(x - 490, y - 600, x - 350, y + 600),
        Rect::new(x + 350, y - 600, x + 490, y + 600),
        Rect::new(x - 600, y + 350, x + 600, y + 490),
        Rect::new(x - 600, y - 490, x + 600, y - 350),
    ];
    for rect in &walls[..3] {
        cell.shapes.push(Shape { layer: Layer::Met1, rect: *rect, net: Some("Y".into()) });
    }
    assert!(blocked_pins(&cell).is_empty(), "the way down is still open");
    cell.shapes.push(Shape { layer: Layer::Met1, rect: walls[3], net: Some("Y".into()) });
    assert_eq!(blocked_pins(&cell), vec!["A".to_string()]);
}

// SLICE BLOCKS

fn centre_x(rect: &Rect) -> i32 {
    (rect.x0 + rect.x1) / 2
}

#[test]
fn slice_blocks_read_back_as_blocks_with_met3_ports() {
    let template = template();
    let folder = scratch("slice_read_back");
    for name in slice_draw::NAMES {
        let cell = keslice::build(name, &template).unwrap();
        assert_eq!(cell.width, 40 * template.site_width, "{}", name);
        assert_eq!(cell.height, template.height, "{}", name);

        let library = gds::from_bytes(&gds::to_bytes(&cell).unwrap()).unwrap();
        assert_eq!(library.structs.len(), 1);
        assert_eq!(library.structs[0].name, *name);

        let text = lef::to_string(&lef::abstract_of(&cell, &template), name).unwrap();
        assert!(text.contains("CLASS BLOCK") && !text.contains("SITE "), "{}", text);
        let path = folder.join(format!("{}.lef", name));
        std::fs::write(&path, &text).unwrap();
        let read = lef21::LefLibrary::open(&path).unwrap();
        let mut names: Vec<&str> = read.macros[0].pins.iter().map(|pin| pin.name.as_str()).collect();
        names.sort();
        assert_eq!(names, ["A", "BIT", "HOT", "NEXT", "STOP", "T0", "T1", "TAP", "VGND", "VPWR"]);
    }
}

#[test]
fn flipped_slice_has_vpwr_below_and_its_columns_meet_the_upright_ones() {
    let template = template();
    let up = keslice::build("ke12_slice_up", &template).unwrap();
    let down = keslice::build("ke12_slice_dn", &template).unwrap();
    assert_eq!(up.pin("VGND").unwrap().rect.y0, -template.rail_width / 2);
    assert_eq!(down.pin("VPWR").unwrap().rect.y0, -template.rail_width / 2);

    // Each pair is a column leaving one block's edge and the one entering the other's.
    for (lower, upper, leaving, entering) in [(&up, &down, "TAP", "A"), (&up, &down, "NEXT", "BIT"), (&down, &up, "TAP", "A"), (&down, &up, "NEXT", "BIT")] {
        let out = lower.pin(leaving).unwrap().rect;
        let into = upper.pin(entering).unwrap().rect;
        assert_eq!(centre_x(&out), centre_x(&into), "{} {} to {} {}", lower.name, leaving, upper.name, entering);
        assert_eq!((out.y1, into.y0), (lower.height, 0), "{} {} to {} {}", lower.name, leaving, upper.name, entering);
    }
    for port in ["STOP", "T0", "T1"] {
        assert_eq!(up.pin(port).unwrap().rect, down.pin(port).unwrap().rect, "{}", port);
    }
}

#[test]
fn slice_columns_keep_m3_2_in_each_block_and_across_stacked_blocks() {
    use keslice::tech::{MET3_AREA, MET3_SPACE};
    let template = template();
    let up = keslice::build("ke12_slice_up", &template).unwrap();
    let down = keslice::build("ke12_slice_dn", &template).unwrap();
    let apart = |a: &Rect, b: &Rect| (b.x0 - a.x1).max(a.x0 - b.x1).max(b.y0 - a.y1).max(a.y0 - b.y1) >= MET3_SPACE;
    for block in [&up, &down] {
        let columns: Vec<&Shape> = block.on(Layer::Met3).collect();
        assert_eq!(columns.len(), 8, "{}", block.name);
        for (index, a) in columns.iter().enumerate() {
            assert!(a.rect.width() as i64 * a.rect.height() as i64 >= MET3_AREA, "{} {:?}", block.name, a);
            assert!(a.rect.x0 >= MET3_SPACE / 2 && block.width - a.rect.x1 >= MET3_SPACE / 2, "{} {:?}", block.name, a);
            for b in &columns[index + 1..] {
                assert!(apart(&a.rect, &b.rect), "{} {:?} {:?}", block.name, a, b);
            }
        }
    }

    // The flipped block stacked on the upright one and the upright one on the flipped one,
    // with the nets that the stacking joins named alike.
    for (lower, upper) in [(&up, &down), (&down, &up)] {
        let joined = |name: &str| -> String {
            match name {
                "A" => "TAP".to_string(),
                "BIT" => "NEXT".to_string(),
                other => other.to_string(),
            }
        };
        let below: Vec<(Rect, String)> = lower.on(Layer::Met3).map(|shape| (shape.rect, shape.net.clone().unwrap())).collect();
        let above: Vec<(Rect, String)> = upper
            .on(Layer::Met3)
            .map(|shape| {
                let rect = Rect::new(shape.rect.x0, shape.rect.y0 + lower.height, shape.rect.x1, shape.rect.y1 + lower.height);
                (rect, joined(shape.net.as_deref().unwrap()))
            })
            .collect();
        for (a, net) in &below {
            for (b, other) in &above {
                assert!(net == other || apart(a, b), "{} under {}: {} {:?} and {} {:?}", lower.name, upper.name, net, a, other, b);
            }
        }
    }
}

#[test]
fn slice_blocks_give_identical_bytes_twice() {
    let template = template();
    let names: Vec<String> = slice_draw::NAMES.iter().map(|name| name.to_string()).collect();
    let outputs = Outputs {
        gds: PathBuf::from("gds"),
        lef: PathBuf::from("lef"),
    };
    let first = cell_views(&template, &names, &outputs).unwrap();
    let second = cell_views(&template, &names, &outputs).unwrap();
    for (a, b) in first.iter().zip(second.iter()) {
        assert!(a.bytes == b.bytes, "{} differs between builds", a.path.display());
    }
}
