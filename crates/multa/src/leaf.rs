// ----------------------------------------------------------------------------
// leaf.rs    PCell leaves from klayout, cached by parameters and sources
// ----------------------------------------------------------------------------

use std::cell::Cell;
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use gds21::{GdsElement, GdsError, GdsLibrary, GdsStruct};

use crate::error::{Error, Result};
use crate::geom::{um_text, Point, Rect};
use crate::netlist::Mos;
use crate::tech::Layer;

/// One PCell of library SG13_dev with its parameters as strings.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct LeafRequest {
    pub pcell: String,
    pub params: BTreeMap<String, String>,
}

impl LeafRequest {
    pub fn mos(mos: &Mos) -> Self {
        let mut params = BTreeMap::new();
        params.insert("w".to_string(), um_text(mos.w));
        params.insert("l".to_string(), um_text(mos.l));
        params.insert("ng".to_string(), mos.ng.to_string());
        LeafRequest {
            pcell: mos.kind.pcell().to_string(),
            params,
        }
    }

    pub fn pcell(pcell: &str, params: &[(&str, String)]) -> Self {
        LeafRequest {
            pcell: pcell.to_string(),
            params: params.iter().map(|(k, v)| (k.to_string(), v.clone())).collect(),
        }
    }

    /// A PCell sized by width and length alone, as cmim and rppd are.
    pub fn sized(pcell: &str, w: i64, l: i64) -> Self {
        LeafRequest::pcell(pcell, &[("w", um_text(w)), ("l", um_text(l))])
    }

    fn canonical(&self) -> String {
        let params: Vec<String> = self.params.iter().map(|(k, v)| format!("{k}={v}")).collect();
        format!("{} {}", self.pcell, params.join(" "))
    }

    /// Cell name of the leaf: PCell name and a hash of its parameters and of the sources that draw it.
    pub fn name(&self, source_hash: u64) -> String {
        format!(
            "{}_{:016x}",
            self.pcell,
            fnv1a(self.canonical().as_bytes()) ^ source_hash
        )
    }
}

const FNV_BASIS: u64 = 0xcbf2_9ce4_8422_2325;

fn fnv1a(bytes: &[u8]) -> u64 {
    fnv1a_more(FNV_BASIS, bytes)
}

const FNV_PRIME: u64 = 0x0000_0100_0000_01b3;

fn fnv1a_more(mut hash: u64, bytes: &[u8]) -> u64 {
    for byte in bytes {
        hash ^= *byte as u64;
        hash = hash.wrapping_mul(FNV_PRIME);
    }
    hash
}

/// FNV-1a taken eight bytes at a step, for the kit's files. Each step is
/// invertible, so a change of one word always changes the hash.
fn fnv1a_words(mut hash: u64, bytes: &[u8]) -> u64 {
    let (words, rest) = bytes.as_chunks::<8>();
    for word in words {
        hash ^= u64::from_le_bytes(*word);
        hash = hash.wrapping_mul(FNV_PRIME).rotate_left(29);
    }
    fnv1a_more(hash, rest)
}

/// A flat leaf cell as KLayout drew it.
#[derive(Clone, Debug)]
pub struct Leaf {
    pub name: String,
    pub structure: GdsStruct,
    pub polygons: Vec<(i16, i16, Vec<Point>)>,
}

impl Leaf {
    fn from_gds(name: &str, path: &Path) -> Result<Leaf> {
        let bad = |cause: String| Error::LeafFile {
            path: path.to_path_buf(),
            cause,
        };
        let library = GdsLibrary::load(path).map_err(|e| match e {
            GdsError::Boxed(inner) => bad(format!("unreadable GDS ({inner})")),
            other => bad(format!("unreadable GDS ({other:?})")),
        })?;
        let units = library.units.clone();
        if (units.db_unit() - 1e-9).abs() > 1e-15 {
            return Err(bad(format!("database unit {} is not 1 nm", units.db_unit())));
        }
        let structure = library
            .structs
            .into_iter()
            .find(|s| s.name == name)
            .ok_or_else(|| bad(format!("the GDS holds no cell {name}")))?;

        let mut polygons = Vec::new();
        for element in &structure.elems {
            match element {
                GdsElement::GdsBoundary(b) => {
                    let points = b.xy.iter().map(|p| Point::new(p.x as i64, p.y as i64)).collect();
                    polygons.push((b.layer, b.datatype, points));
                }
                GdsElement::GdsBox(b) => {
                    let points = b.xy.iter().map(|p| Point::new(p.x as i64, p.y as i64)).collect();
                    polygons.push((b.layer, b.boxtype, points));
                }
                GdsElement::GdsTextElem(_) => {}
                other => return Err(bad(format!("unexpected element {other:?} in a flat leaf"))),
            }
        }
        Ok(Leaf {
            name: name.to_string(),
            structure,
            polygons,
        })
    }

    /// Bounding boxes of the leaf's shapes on one layer, sorted by x then y.
    pub fn rects(&self, layer: &Layer) -> Vec<Rect> {
        let mut rects: Vec<Rect> = self
            .polygons
            .iter()
            .filter(|(l, d, _)| *l == layer.layer && *d == layer.datatype)
            .filter_map(|(_, _, points)| Rect::bounding(points.iter().map(|p| Rect::new(p.x, p.y, p.x, p.y))))
            .collect();
        rects.sort();
        rects
    }

    pub fn extent(&self, layer: &Layer) -> Result<Rect> {
        Rect::bounding(self.rects(layer)).ok_or_else(|| Error::Leaf {
            name: self.name.clone(),
            cause: format!("no shape on {}", layer.name),
        })
    }

    pub fn bbox(&self) -> Rect {
        Rect::bounding(
            self.polygons
                .iter()
                .flat_map(|(_, _, pts)| pts.iter().map(|p| Rect::new(p.x, p.y, p.x, p.y))),
        )
        .unwrap_or(Rect::new(0, 0, 0, 0))
    }
}

// ---------------------------------------------------------------- factory ---

/// Folders of the SG13_dev PCell sources under the kit's klayout folder,
/// with the tech JSON files the PCells read.
pub const KIT_SOURCES: [&str; 2] = [
    "python/sg13g2_pycell_lib",
    "python/pycell4klayout-api/source/python/cni",
];

pub struct LeafFactory {
    pub cache: PathBuf,
    pub klayout: PathBuf,
    pub script: PathBuf,
    pub kit_klayout: PathBuf,
    source_hash: Cell<Option<u64>>,
}

impl LeafFactory {
    pub fn new(cache: PathBuf, klayout: PathBuf, script: PathBuf, kit_klayout: PathBuf) -> Self {
        LeafFactory {
            cache,
            klayout,
            script,
            kit_klayout,
            source_hash: Cell::new(None),
        }
    }

    /// Hash of scripts/leaf.py and the kit's PCell sources, read once per factory.
    fn source_hash(&self) -> Result<u64> {
        if let Some(hash) = self.source_hash.get() {
            return Ok(hash);
        }
        let text = fs::read(&self.script).map_err(|e| Error::io(&self.script, e))?;
        let mut hash = fnv1a(&text);
        for folder in KIT_SOURCES {
            hash = kit_hash(hash, &self.kit_klayout.join(folder))?;
        }
        self.source_hash.set(Some(hash));
        Ok(hash)
    }

    /// Every requested leaf, from the cache or from one klayout run for those missing.
    pub fn make(&self, requests: &[LeafRequest]) -> Result<BTreeMap<String, Leaf>> {
        let source_hash = self.source_hash()?;
        fs::create_dir_all(&self.cache).map_err(|e| Error::io(&self.cache, e))?;

        let mut wanted: BTreeMap<String, &LeafRequest> = BTreeMap::new();
        for request in requests {
            wanted.insert(request.name(source_hash), request);
        }

        // a cached leaf that does not load is removed and drawn again
        let mut leaves = BTreeMap::new();
        let mut missing: Vec<(&String, &LeafRequest)> = Vec::new();
        let mut dropped = Vec::new();
        for (name, request) in &wanted {
            let path = self.cache.join(format!("{name}.gds"));
            if !path.exists() {
                missing.push((name, *request));
                continue;
            }
            match Leaf::from_gds(name, &path) {
                Ok(leaf) => {
                    leaves.insert(name.clone(), leaf);
                }
                Err(error) => {
                    fs::remove_file(&path).map_err(|e| Error::io(&path, e))?;
                    dropped.push(error);
                    missing.push((name, *request));
                }
            }
        }
        if missing.is_empty() {
            return Ok(leaves);
        }

        let list = self.cache.join("requests.json");
        let body: Vec<String> = missing
            .iter()
            .map(|(name, request)| request_json(name, request))
            .collect();
        let text = format!("[\n{}\n]\n", body.join(",\n"));
        fs::write(&list, text).map_err(|e| Error::io(&list, e))?;
        if let Err(cause) = self.run_klayout(&list) {
            if dropped.is_empty() {
                return Err(cause);
            }
            return Err(Error::LeafRedraw {
                dropped,
                cause: Box::new(cause),
            });
        }

        for (name, _) in missing {
            let path = self.cache.join(format!("{name}.gds"));
            if !path.exists() {
                return Err(Error::Leaf {
                    name: name.clone(),
                    cause: "klayout wrote no GDS for it".into(),
                });
            }
            leaves.insert(name.clone(), Leaf::from_gds(name, &path)?);
        }
        Ok(leaves)
    }

    pub fn leaf_name(&self, request: &LeafRequest) -> Result<String> {
        Ok(request.name(self.source_hash()?))
    }

    fn run_klayout(&self, list: &Path) -> Result<()> {
        // Give klayout a temporary folder of its own: the kit's PCell library
        // writes fixed file names there, which collide between parallel runs.
        let scratch = self.cache.join(format!("tmp.{}", std::process::id()));
        fs::create_dir_all(&scratch).map_err(|e| Error::io(&scratch, e))?;
        let output = Command::new(&self.klayout)
            .arg("-zz")
            .arg("-r")
            .arg(&self.script)
            .arg("-rd")
            .arg(format!("requests={}", list.display()))
            .arg("-rd")
            .arg(format!("out={}", self.cache.display()))
            .env("KLAYOUT_PATH", &self.kit_klayout)
            .env("TMPDIR", &scratch)
            .output();
        let _ = fs::remove_dir_all(&scratch);
        let output = output.map_err(|e| Error::KlayoutMissing {
            program: self.klayout.clone(),
            cause: e.to_string(),
        })?;
        if !output.status.success() {
            let mut log = String::from_utf8_lossy(&output.stdout).into_owned();
            log.push_str(&String::from_utf8_lossy(&output.stderr));
            return Err(Error::Klayout {
                status: output.status.to_string(),
                log,
            });
        }
        Ok(())
    }
}

fn json_string(text: &str) -> String {
    let mut escaped = String::from("\"");
    for c in text.chars() {
        match c {
            '"' => escaped.push_str("\\\""),
            '\\' => escaped.push_str("\\\\"),
            _ => escaped.push(c),
        }
    }
    escaped.push('"');
    escaped
}

fn request_json(name: &str, request: &LeafRequest) -> String {
    let params: Vec<String> = request
        .params
        .iter()
        .map(|(k, v)| format!("{}: {}", json_string(k), json_string(v)))
        .collect();
    format!(
        "  {{\"name\": {}, \"pcell\": {}, \"params\": {{{}}}}}",
        json_string(name),
        json_string(&request.pcell),
        params.join(", ")
    )
}

/// The hash carried on over every .py and .json file below the folder, by
/// relative path and contents, in the order of their paths.
fn kit_hash(hash: u64, folder: &Path) -> Result<u64> {
    let mut files = Vec::new();
    kit_files(folder, &mut files).map_err(|e| Error::Kit {
        folder: folder.to_path_buf(),
        cause: e.to_string(),
    })?;
    if files.is_empty() {
        return Err(Error::Kit {
            folder: folder.to_path_buf(),
            cause: "holds no .py or .json file".into(),
        });
    }
    files.sort();

    let mut hash = hash;
    for path in files {
        let bytes = fs::read(&path).map_err(|e| Error::io(&path, e))?;
        let relative = path.strip_prefix(folder).unwrap_or(&path);
        hash = fnv1a_more(hash, relative.to_string_lossy().as_bytes());
        hash = fnv1a_more(hash, &(bytes.len() as u64).to_le_bytes());
        hash = fnv1a_words(hash, &bytes);
    }
    Ok(hash)
}

fn kit_files(folder: &Path, files: &mut Vec<PathBuf>) -> std::io::Result<()> {
    for entry in fs::read_dir(folder)? {
        let path = entry?.path();
        if path.is_dir() {
            kit_files(&path, files)?;
        } else if path.extension().is_some_and(|e| e == "py" || e == "json") {
            // sources only, as Python may write its byte code into the kit
            files.push(path);
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn names_follow_parameters() {
        let mos = Mos::new("sg13_hv_nmos", 5000, 1000).unwrap();
        let a = LeafRequest::mos(&mos);
        let b = LeafRequest::mos(&Mos { w: 5010, ..mos });
        assert_eq!(a.name(0), LeafRequest::mos(&mos).name(0));
        assert_ne!(a.name(0), b.name(0));
        assert_ne!(a.name(0), a.name(1));
        assert!(a.name(0).starts_with("nmosHV_"));
    }

    #[test]
    fn request_list_is_json() {
        let mos = Mos::new("sg13_hv_nmos", 5000, 1000).unwrap();
        let text = request_json("leaf", &LeafRequest::mos(&mos));
        assert_eq!(
            text,
            "  {\"name\": \"leaf\", \"pcell\": \"nmosHV\", \"params\": {\"l\": \"1u\", \"ng\": \"1\", \"w\": \"5u\"}}"
        );
    }
}
